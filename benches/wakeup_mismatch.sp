Pemwake wakeup_mismatch: code 255, one wake after a 10 us sleep, read against the same run's final value
.include ../circuit/pemwake.spice
.include fixture.spice
.include stim/wakeup_mismatch.spice

* supplies; the input buffers and the reference sink have their own
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

xinputs clk_src pd_src tm_src tck_src rst_src c0_src c1_src c2_src c3_src c4_src c5_src c6_src c7_src
+ clk pd tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 vdrv vss bench_inputs
xreference iref vss vdrv bench_iref
xdut vdd vss iref pd clk tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 out pad pemwake
xload out pad vss bench_load

* the operating point is awake and settled; 10 us of sleep lets every power-down node settle but
* the held vbp, whose droop over 1 ms the wakeup and bias_hold benches show
* settling is read to a fraction of an LSB, so the tolerance is ten times tighter than the default
.option reltol=1e-4
.tran 10n {tstop} 0 100n
.control
save v(out) v(pd) v(xdut.xcore.boost)
run
set wr_singlescale
set wr_vecnames
wrdata wakeup_mismatch.dat v(out) v(pd) v(xdut.xcore.boost)
.endc
.end
