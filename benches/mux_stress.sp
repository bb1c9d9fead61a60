Pemwake mux stress: test mode, out stepped from code 0 to 255 and back
.include ../circuit/pemwake.spice
.include fixture.spice

* supplies; the input buffers and the reference sink have their own
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

* clk loads code 0 with tm low, rst_n clears the sequencer's load flag, and tm rises at 100 ns;
* the pump settles before the first tck edge at 1 us, which loads 255 as the start code, and
* a second rst_n pulse returns the register to 0 at 3.025 us
vclk_src clk_src 0 pwl(0 0 12.5n 0 12.6n {vdd} 25n {vdd} 25.1n 0 37.5n 0 37.6n {vdd} 50n {vdd} 50.1n 0)
vcode_src code_src 0 pwl(0 0 1006.25n 0 1006.35n {vdd} 3006.25n {vdd} 3006.35n 0)
vpd_src pd_src 0 0
vtm_src tm_src 0 pwl(0 0 100n 0 100.1n {vdd})
vtck_src tck_src 0 pwl(0 0 1012.5n 0 1012.6n {vdd} 1025n {vdd} 1025.1n 0)
vrst_src rst_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 3025n {vdd} 3025.1n 0 3050n 0 3050.1n {vdd})

xinputs clk_src pd_src tm_src tck_src rst_src code_src code_src code_src code_src code_src code_src code_src code_src
+ clk pd tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 vdrv vss bench_inputs
xreference iref vss vdrv bench_iref
xdut vdd vss iref pd clk tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 out pad pemwake
xload out pad vss bench_load

* out rises at 1.025 us and falls at 3.025 us; the last 1.5 us hold several pump cycles after the fall
* gear integration, because trapezoidal ringing drove the floating node between the
* phase generator's series pfets to -2.2 V, a figure no device sees
.option method=gear
.tran 0.1n 4.5u 0 1n
.control
save v(out) v(pad) v(tm) v(vdd) v(vss)
+ v(xdut.xcore.xmux.gate) v(xdut.xcore.xmux.tub) v(xdut.xcore.xmux.tmb) v(xdut.xcore.xmux.tmf)
+ v(xdut.xcore.xmux.ring0) v(xdut.xcore.xmux.ring2c) v(xdut.xcore.xmux.ring0_m) v(xdut.xcore.xmux.ring0c)
+ v(xdut.xcore.xmux.ring1) v(xdut.xcore.xmux.ring1c) v(xdut.xcore.xmux.ring2) v(xdut.xcore.xmux.oscb)
+ v(xdut.xcore.xmux.osc) v(xdut.xcore.xmux.pha_m) v(xdut.xcore.xmux.pha) v(xdut.xcore.xmux.phbd)
+ v(xdut.xcore.xmux.phb_m) v(xdut.xcore.xmux.phb) v(xdut.xcore.xmux.phad) v(xdut.xcore.xmux.platea1)
+ v(xdut.xcore.xmux.platea1_m) v(xdut.xcore.xmux.platea) v(xdut.xcore.xmux.plateb1)
+ v(xdut.xcore.xmux.plateb1_m) v(xdut.xcore.xmux.plateb) v(xdut.xcore.xmux.boosta) v(xdut.xcore.xmux.boostb)
+ v(xdut.xcore.xmux.offg_m) v(xdut.xcore.xmux.offa_m) v(xdut.xcore.xmux.offb_m)
+ v(xdut.xcore.xmux.plateda) v(xdut.xcore.xmux.platedb) v(xdut.xcore.xmux.compa) v(xdut.xcore.xmux.compb)
+ v(xdut.xcore.xmux.compda) v(xdut.xcore.xmux.compdb) v(xdut.xcore.xmux.compda_m) v(xdut.xcore.xmux.compdb_m)
run
set wr_singlescale
set wr_vecnames
wrdata mux_stress.dat v(out) v(pad) v(tm) v(vdd) v(vss)
+ v(xdut.xcore.xmux.gate) v(xdut.xcore.xmux.tub) v(xdut.xcore.xmux.tmb) v(xdut.xcore.xmux.tmf)
+ v(xdut.xcore.xmux.ring0) v(xdut.xcore.xmux.ring2c) v(xdut.xcore.xmux.ring0_m) v(xdut.xcore.xmux.ring0c)
+ v(xdut.xcore.xmux.ring1) v(xdut.xcore.xmux.ring1c) v(xdut.xcore.xmux.ring2) v(xdut.xcore.xmux.oscb)
+ v(xdut.xcore.xmux.osc) v(xdut.xcore.xmux.pha_m) v(xdut.xcore.xmux.pha) v(xdut.xcore.xmux.phbd)
+ v(xdut.xcore.xmux.phb_m) v(xdut.xcore.xmux.phb) v(xdut.xcore.xmux.phad) v(xdut.xcore.xmux.platea1)
+ v(xdut.xcore.xmux.platea1_m) v(xdut.xcore.xmux.platea) v(xdut.xcore.xmux.plateb1)
+ v(xdut.xcore.xmux.plateb1_m) v(xdut.xcore.xmux.plateb) v(xdut.xcore.xmux.boosta) v(xdut.xcore.xmux.boostb)
+ v(xdut.xcore.xmux.offg_m) v(xdut.xcore.xmux.offa_m) v(xdut.xcore.xmux.offb_m)
+ v(xdut.xcore.xmux.plateda) v(xdut.xcore.xmux.platedb) v(xdut.xcore.xmux.compa) v(xdut.xcore.xmux.compb)
+ v(xdut.xcore.xmux.compda) v(xdut.xcore.xmux.compdb) v(xdut.xcore.xmux.compda_m) v(xdut.xcore.xmux.compdb_m)
.endc
.end
