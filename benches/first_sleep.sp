Pemwake first_sleep: supply ramp from zero in 1 us with pd high, pd released 200 us after it, past the power-on load, code 255
.include ../circuit/pemwake.spice
.include fixture.spice
.include stim/first_sleep.spice

* supplies; the input buffers and the reference sink have their own
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdrv vdrv 0 pwl(0 0 1u {vdd})
vvss vss 0 0

xinputs clk_src pd_src tm_src tck_src rst_src c0_src c1_src c2_src c3_src c4_src c5_src c6_src c7_src
+ clk pd tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 vdrv vss bench_inputs
xreference iref vss vdrv bench_iref
xdut vdd vss iref pd clk tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 out pad pemwake
xload out pad vss bench_load

* solver aid, connected to nothing. the power-on load ends 60 to 170 us after the ramp in a race
* of a few ns between the narrow bypass switch and halt, and the error control lets one step of
* up to 200 ns pass over it. the corners of this pulse every 400 ns keep the step below 160 ns
* from 40 us to past the join after pd falls
vgrid grid 0 pulse(0 1 40u 0.4u 0.4u 0.4u 1.6u 104)
rgrid grid 0 1meg

* settling is read to a fraction of an LSB, so the tolerance is ten times tighter than the default.
* the race moves a few fC onto vbp's 37 pF, and at the default charge tolerance of 10 fC one step
* still passes over it; 1e-15 reads the same as 1e-16 within 0.01 LSB
.option reltol=1e-4 chgtol=1e-15
* the tail is quiet, so the step may grow to 5 us
.tran 1u {tstop} 0 5u uic
.control
save v(out) v(pd) v(xdut.xcore.xwake.fresh)
run
set wr_singlescale
set wr_vecnames
wrdata first_sleep.dat v(out) v(pd) v(xdut.xcore.xwake.fresh)
.endc
.end
