Pemwake test mode: sequencer steps 125 to 129 and 251 to 255 on tck at 2 MHz, pad read before each falling edge
.include ../circuit/pemwake.spice
.include fixture.spice
.include stim/testmode.spice

* supplies; the input buffers and the reference sink have their own
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

xinputs clk_src pd_src tm_src tck_src rst_src c0_src c1_src c2_src c3_src c4_src c5_src c6_src c7_src
+ clk pd tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 vdrv vss bench_inputs
xreference iref vss vdrv bench_iref
xdut vdd vss iref pd clk tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 out pad pemwake
xload out pad vss bench_load

* gear integration, as in the mux stress bench, because trapezoidal ringing on the pump's
* floating nodes is not a voltage any device sees
.option method=gear
* a 5 ns maximum step misplaced the pump's charge and read the pad 0.4 to 0.7 LSB high at tt;
* 2 ns agrees with 1 ns to 0.0001 LSB
.tran 0.1n {tstop} 0 2n
.control
save v(out) v(pad) v(tck)
run
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(out) v(pad) v(tck)
.endc
.end
