Pemwake burst_hold: pemwake_bias alone through eight short sleeps, vbp held without a join between them
.include ../circuit/pemwake_wake.spice
.include ../circuit/pemwake_bias.spice
.include fixture.spice
.include stim/burst_hold.spice

vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

xbpd pd_src vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xreference iref vss vdrv bench_iref
xwake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_wake
xbias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_bias

* the array's gate load: 255 unit sources and cascodes at full scale into a copy of RL
xsource s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=255 mult=255 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode o vbc s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=255 mult=255 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload o vss vss sky130_fd_pr__res_high_po w=2.85 l=11.035

* the operating point is awake and joined; the last wake is at 9.6 us and joins about 1.5 us later
* vbp floats through the whole burst, so a charge error of the solver stays on it. at reltol 1e-4
* and the default chgtol each cycle lost 51 to 103 uV at ss_hot, and the loss fell to about 1 uV
* as the tolerances were tightened, so this bench runs with the tight ones. chgtol 1e-18 stopped
* on a timestep too small at a pd edge at ss_cold and ff_hot; 1e-17 reads the same figures
.option reltol=1e-6 chgtol=1e-17 method=gear
.tran 1n {tstop} 0 20n
.control
run
meas tran first_v find v(o) at=3.85u
meas tran last_v find v(o) at=10.8u
meas tran final_v avg v(o) from=14.7u to=15.2u
let lsb = final_v/255
let first_lsb = abs(first_v - final_v)/lsb
let error_lsb = abs(last_v - final_v)/lsb
let cycle_lsb = (abs(last_v - final_v) - abs(first_v - final_v))/lsb/7
print first_lsb error_lsb cycle_lsb final_v
.endc
.end
