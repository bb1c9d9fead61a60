Pemwake hold: register and decoder into the segment drivers, data swept against the latch closing
.include ../build/pemwake_logic.spice

* hold_margin_ps = (first decoder output change after dclk rises) - (earliest change a probe driver ignores)

.param tdr=0 tdf=0

vvdd vdd 0 {vdd}
vvss vss 0 0

* clock and code through kit buffers, code 0, 255, 0 on three rising edges 10 ns apart
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vcode code_src 0 pwl(0 0 7n 0 7.1n {vdd} 17n {vdd} 17.1n 0)
xcodebuf0 code_src vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xcodebuf1 code_src vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xcodebuf2 code_src vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xcodebuf3 code_src vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xcodebuf4 code_src vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xcodebuf5 code_src vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xcodebuf6 code_src vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
xcodebuf7 code_src vss vss vdd vdd code7 sky130_fd_sc_hd__buf_1

* register and decoder
xregister clk vss vss vdd vss code0 code1 code2 code3 code4 code5 code6 code7 q0 q1 q2 q3 q4 q5 q6 q7 dclk vdd vss pemwake_register
xdecoder q0 q1 q2 q3 q4 q5 q6 q7 vss d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 vdd vss pemwake_decoder

* probe driver, its data from a kit buffer like the decoder's outputs
* rises tdr after the second clk edge and falls tdf after the third
vprobe probe_src 0 pwl(0 0 {12n+tdr} 0 {12.1n+tdr} {vdd} {22n+tdf} {vdd} {22.1n+tdf} 0)
xprobebuf probe_src vss vss vdd vdd d_probe sky130_fd_sc_hd__buf_2
xdriver_probe d_probe dclk gout_probe gdump_probe vdd vss pemwake_driver
xswitch_probe s_probe out dump gout_probe gdump_probe vdd pemwake_switch units=16
xsource_probe s_probe vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

* segment drivers and switches, segments fed from a mirror of 2.24 uA per unit
ibias vbias 0 2.24u
xdiode vbias vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriver_t0 d_t0 dclk gout_t0 gdump_t0 vdd vss pemwake_driver
xswitch_t0 s_t0 out dump gout_t0 gdump_t0 vdd pemwake_switch units=16
xsource_t0 s_t0 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t1 d_t1 dclk gout_t1 gdump_t1 vdd vss pemwake_driver
xswitch_t1 s_t1 out dump gout_t1 gdump_t1 vdd pemwake_switch units=16
xsource_t1 s_t1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t2 d_t2 dclk gout_t2 gdump_t2 vdd vss pemwake_driver
xswitch_t2 s_t2 out dump gout_t2 gdump_t2 vdd pemwake_switch units=16
xsource_t2 s_t2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t3 d_t3 dclk gout_t3 gdump_t3 vdd vss pemwake_driver
xswitch_t3 s_t3 out dump gout_t3 gdump_t3 vdd pemwake_switch units=16
xsource_t3 s_t3 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t4 d_t4 dclk gout_t4 gdump_t4 vdd vss pemwake_driver
xswitch_t4 s_t4 out dump gout_t4 gdump_t4 vdd pemwake_switch units=16
xsource_t4 s_t4 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t5 d_t5 dclk gout_t5 gdump_t5 vdd vss pemwake_driver
xswitch_t5 s_t5 out dump gout_t5 gdump_t5 vdd pemwake_switch units=16
xsource_t5 s_t5 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t6 d_t6 dclk gout_t6 gdump_t6 vdd vss pemwake_driver
xswitch_t6 s_t6 out dump gout_t6 gdump_t6 vdd pemwake_switch units=16
xsource_t6 s_t6 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t7 d_t7 dclk gout_t7 gdump_t7 vdd vss pemwake_driver
xswitch_t7 s_t7 out dump gout_t7 gdump_t7 vdd pemwake_switch units=16
xsource_t7 s_t7 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t8 d_t8 dclk gout_t8 gdump_t8 vdd vss pemwake_driver
xswitch_t8 s_t8 out dump gout_t8 gdump_t8 vdd pemwake_switch units=16
xsource_t8 s_t8 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t9 d_t9 dclk gout_t9 gdump_t9 vdd vss pemwake_driver
xswitch_t9 s_t9 out dump gout_t9 gdump_t9 vdd pemwake_switch units=16
xsource_t9 s_t9 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t10 d_t10 dclk gout_t10 gdump_t10 vdd vss pemwake_driver
xswitch_t10 s_t10 out dump gout_t10 gdump_t10 vdd pemwake_switch units=16
xsource_t10 s_t10 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t11 d_t11 dclk gout_t11 gdump_t11 vdd vss pemwake_driver
xswitch_t11 s_t11 out dump gout_t11 gdump_t11 vdd pemwake_switch units=16
xsource_t11 s_t11 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t12 d_t12 dclk gout_t12 gdump_t12 vdd vss pemwake_driver
xswitch_t12 s_t12 out dump gout_t12 gdump_t12 vdd pemwake_switch units=16
xsource_t12 s_t12 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t13 d_t13 dclk gout_t13 gdump_t13 vdd vss pemwake_driver
xswitch_t13 s_t13 out dump gout_t13 gdump_t13 vdd pemwake_switch units=16
xsource_t13 s_t13 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_t14 d_t14 dclk gout_t14 gdump_t14 vdd vss pemwake_driver
xswitch_t14 s_t14 out dump gout_t14 gdump_t14 vdd pemwake_switch units=16
xsource_t14 s_t14 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xdriver_b3 d_b3 dclk gout_b3 gdump_b3 vdd vss pemwake_driver
xswitch_b3 s_b3 out dump gout_b3 gdump_b3 vdd pemwake_switch units=8
xsource_b3 s_b3 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xdriver_b2 d_b2 dclk gout_b2 gdump_b2 vdd vss pemwake_driver
xswitch_b2 s_b2 out dump gout_b2 gdump_b2 vdd pemwake_switch units=4
xsource_b2 s_b2 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xdriver_b1 d_b1 dclk gout_b1 gdump_b1 vdd vss pemwake_driver
xswitch_b1 s_b1 out dump gout_b1 gdump_b1 vdd pemwake_switch units=2
xsource_b1 s_b1 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xdriver_b0 d_b0 dclk gout_b0 gdump_b0 vdd vss pemwake_driver
xswitch_b0 s_b0 out dump gout_b0 gdump_b0 vdd pemwake_switch units=1
xsource_b0 s_b0 vbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xload out dump vss pemwake_load

* est. wire loads as in the core
cwire_dclk dclk vss 40f
cwire_out out vss 60f
cwire_dump dump vss 60f
cdetector out vss 1p

.control
set num_threads=1
save v(vdd) v(dclk) v(d_probe) v(gout_probe) v(gdump_probe) v(gout_t0) v(gdump_t0) v(gout_b0) v(gdump_b0) v(d_t0) v(d_t1) v(d_t2) v(d_t3) v(d_t4) v(d_t5) v(d_t6) v(d_t7) v(d_t8) v(d_t9) v(d_t10) v(d_t11) v(d_t12) v(d_t13) v(d_t14) v(d_b3) v(d_b2) v(d_b1) v(d_b0)
option interp

* every tran opens a new plot, so results and the search state live in shell variables
* the bracket is offset from round values, because ngspice stalls on a source
* breakpoint that lands exactly between two output points
set low_rise = -1500.37p
set high_rise = 599.63p
set low_fall = -1500.37p
set high_fall = 599.63p
set offset_rise_low = 0
set offset_rise_high = 0
set offset_fall_low = 0
set offset_fall_high = 0
set bracket = 0
set step = 0

repeat 10
  if $step = 0
    set try_rise = $low_rise
    set try_fall = $low_fall
  else
    if $step = 1
      set try_rise = $high_rise
      set try_fall = $high_fall
    else
      let middle = ($low_rise + $high_rise)/2
      set try_rise = "$&middle"
      let middle = ($low_fall + $high_fall)/2
      set try_fall = "$&middle"
    end
  end
  alterparam tdr = $try_rise
  alterparam tdf = $try_fall
  reset
  tran 20p 29n
  let half = v(vdd)[0]/2
  meas tran probe_rise2 when v(dclk)=$&half rise=2
  meas tran probe_rise3 when v(dclk)=$&half rise=3

  * real path on the first run: the first decoder output to change, and the gate crossings
  * (the pairwise max and min take the earliest of the 19 rising and falling edges)
  if $step = 0
    set half = "$&half"
    let earliest = v(d_t0)
    let latest = v(d_t0)
    let earliest = (earliest + v(d_t1) + abs(earliest - v(d_t1)))/2
    let latest = (latest + v(d_t1) - abs(latest - v(d_t1)))/2
    let earliest = (earliest + v(d_t2) + abs(earliest - v(d_t2)))/2
    let latest = (latest + v(d_t2) - abs(latest - v(d_t2)))/2
    let earliest = (earliest + v(d_t3) + abs(earliest - v(d_t3)))/2
    let latest = (latest + v(d_t3) - abs(latest - v(d_t3)))/2
    let earliest = (earliest + v(d_t4) + abs(earliest - v(d_t4)))/2
    let latest = (latest + v(d_t4) - abs(latest - v(d_t4)))/2
    let earliest = (earliest + v(d_t5) + abs(earliest - v(d_t5)))/2
    let latest = (latest + v(d_t5) - abs(latest - v(d_t5)))/2
    let earliest = (earliest + v(d_t6) + abs(earliest - v(d_t6)))/2
    let latest = (latest + v(d_t6) - abs(latest - v(d_t6)))/2
    let earliest = (earliest + v(d_t7) + abs(earliest - v(d_t7)))/2
    let latest = (latest + v(d_t7) - abs(latest - v(d_t7)))/2
    let earliest = (earliest + v(d_t8) + abs(earliest - v(d_t8)))/2
    let latest = (latest + v(d_t8) - abs(latest - v(d_t8)))/2
    let earliest = (earliest + v(d_t9) + abs(earliest - v(d_t9)))/2
    let latest = (latest + v(d_t9) - abs(latest - v(d_t9)))/2
    let earliest = (earliest + v(d_t10) + abs(earliest - v(d_t10)))/2
    let latest = (latest + v(d_t10) - abs(latest - v(d_t10)))/2
    let earliest = (earliest + v(d_t11) + abs(earliest - v(d_t11)))/2
    let latest = (latest + v(d_t11) - abs(latest - v(d_t11)))/2
    let earliest = (earliest + v(d_t12) + abs(earliest - v(d_t12)))/2
    let latest = (latest + v(d_t12) - abs(latest - v(d_t12)))/2
    let earliest = (earliest + v(d_t13) + abs(earliest - v(d_t13)))/2
    let latest = (latest + v(d_t13) - abs(latest - v(d_t13)))/2
    let earliest = (earliest + v(d_t14) + abs(earliest - v(d_t14)))/2
    let latest = (latest + v(d_t14) - abs(latest - v(d_t14)))/2
    let earliest = (earliest + v(d_b3) + abs(earliest - v(d_b3)))/2
    let latest = (latest + v(d_b3) - abs(latest - v(d_b3)))/2
    let earliest = (earliest + v(d_b2) + abs(earliest - v(d_b2)))/2
    let latest = (latest + v(d_b2) - abs(latest - v(d_b2)))/2
    let earliest = (earliest + v(d_b1) + abs(earliest - v(d_b1)))/2
    let latest = (latest + v(d_b1) - abs(latest - v(d_b1)))/2
    let earliest = (earliest + v(d_b0) + abs(earliest - v(d_b0)))/2
    let latest = (latest + v(d_b0) - abs(latest - v(d_b0)))/2
    meas tran first_up when earliest=$half rise=1 td=12n
    meas tran first_down when latest=$half fall=1 td=22n
    let arrive_rise = first_up - probe_rise2
    let arrive_fall = first_down - probe_rise3
    meas tran dclk_fall2 when v(dclk)=$half fall=2
    meas tran dclk_fall3 when v(dclk)=$half fall=3
    let cross = 0
    meas tran cross_on_t0 when v(gout_t0)=v(gdump_t0) cross=1 td=16.5n
    meas tran cross_off_t0 when v(gout_t0)=v(gdump_t0) cross=1 td=26.5n
    let cross = max(cross, max(cross_on_t0 - dclk_fall2, cross_off_t0 - dclk_fall3))
    meas tran cross_on_b0 when v(gout_b0)=v(gdump_b0) cross=1 td=16.5n
    meas tran cross_off_b0 when v(gout_b0)=v(gdump_b0) cross=1 td=26.5n
    let cross = max(cross, max(cross_on_b0 - dclk_fall2, cross_off_b0 - dclk_fall3))
    meas tran cross_level find v(gout_t0) when v(gout_t0)=v(gdump_t0) cross=1 td=16.5n
    set arrive_rise = "$&arrive_rise"
    set arrive_fall = "$&arrive_fall"
    set clk_to_cross = "$&cross"
    set cross_level = "$&cross_level"
  end

  * probe: captured moves the low end up, ignored moves the high end down
  meas tran probe_up when v(d_probe)=$half rise=1 td=9n
  meas tran probe_down when v(d_probe)=$half fall=1 td=19n
  meas tran held_high find v(gout_probe) at=16.8n
  meas tran held_low find v(gout_probe) at=26.8n
  let offset = probe_up - probe_rise2
  if held_high < $half
    set low_rise = $try_rise
    set offset_rise_low = "$&offset"
    if $step = 0
      let count = $bracket + 1
      set bracket = "$&count"
    end
  else
    set high_rise = $try_rise
    set offset_rise_high = "$&offset"
    if $step = 1
      let count = $bracket + 1
      set bracket = "$&count"
    end
  end
  let offset = probe_down - probe_rise3
  if held_low > $half
    set low_fall = $try_fall
    set offset_fall_low = "$&offset"
    if $step = 0
      let count = $bracket + 1
      set bracket = "$&count"
    end
  else
    set high_fall = $try_fall
    set offset_fall_high = "$&offset"
    if $step = 1
      let count = $bracket + 1
      set bracket = "$&count"
    end
  end
  let count = $step + 1
  set step = "$&count"
end

* a bracket that does not hold leaves no margin
let close_rise = ($offset_rise_low + $offset_rise_high)/2
let close_fall = ($offset_fall_low + $offset_fall_high)/2
let margin = min($arrive_rise - close_rise, $arrive_fall - close_fall)
if $bracket < 4
  let margin = -1
end
let hold_margin_ps = margin*1e12
let clk_to_cross_ns = $clk_to_cross*1e9
let cross_level_v = $cross_level
let arrive_ps = min($arrive_rise, $arrive_fall)*1e12
let close_ps = max(close_rise, close_fall)*1e12
print hold_margin_ps clk_to_cross_ns cross_level_v arrive_ps close_ps
.endc
.end
