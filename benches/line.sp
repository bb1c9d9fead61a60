Pemwake line: full scale at code 255 at both ends of the supply range, pemwake_bias awake with a lumped 255-unit load
.include ../circuit/pemwake_wake.spice
.include ../circuit/pemwake_bias.spice
.include fixture.spice

* vdd is swept; the input buffer and the reference sink stay on the corner's supply
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0
vpd pd_src 0 0

xreference iref vss vdrv bench_iref

xbpd pd_src vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xwake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_wake
xbias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_bias

* the array's gate load: 255 unit sources and cascodes at full scale into a copy of RL
xsource s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=255 mult=255 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode o vbc s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=255 mult=255 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload o vss vss sky130_fd_pr__res_high_po w=2.85 l=11.035

.dc vvdd 1.62 1.98 0.36
.control
save v(o) v(vbp) v(vbc) v(iref)
run
set wr_singlescale
set wr_vecnames
wrdata line.dat v(o) v(vbp) v(vbc) v(iref)
.endc
.end
