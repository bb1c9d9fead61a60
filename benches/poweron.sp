Pemwake poweron: pemwake_bias alone through supply ramps of 1 us, 100 us and 10 ms with pd low, and a 1 us ramp with pd high
.include ../circuit/pemwake_wake.spice
.include ../circuit/pemwake_bias.spice
.include fixture.spice
.include stim/poweron.spice

* the bias and its array load, with the reference sink and the pd buffer on the same supply
.subckt bench_poweron vdd vss pd_src o
xreference iref vss vdd bench_iref
xbpd pd_src vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xwake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_wake
xbias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_bias
* the array's gate load: 255 unit sources and cascodes at full scale into a copy of RL
xsource s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=255 mult=255 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode o vbc s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=255 mult=255 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload o vss vss sky130_fd_pr__res_high_po w=2.85 l=11.035
* detector input, kit mim capacitor
xcout o vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends bench_poweron

vvss vss 0 0
xramp_1us vdd_ramp_1us vss vss o_ramp_1us bench_poweron
xramp_100us vdd_ramp_100us vss vss o_ramp_100us bench_poweron
xramp_10ms vdd_ramp_10ms vss vss o_ramp_10ms bench_poweron
xpd_high vdd_pd_high vss pd_src o_pd_high bench_poweron

.option reltol=1e-4
.tran 1u {tstop} 0 1u
.control
save v(o_ramp_1us) v(o_ramp_100us) v(o_ramp_10ms) v(o_pd_high) v(pd_src)
run
set wr_singlescale
set wr_vecnames
wrdata poweron.dat v(o_ramp_1us) v(o_ramp_100us) v(o_ramp_10ms) v(o_pd_high) v(pd_src)
.endc
.end
