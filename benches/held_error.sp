Pemwake held_error: pemwake_bias alone, iref stepped by 0.2 to 10% in turn before each of 14 wakes, code 255
.include ../circuit/pemwake_wake.spice
.include ../circuit/pemwake_bias.spice
.include fixture.spice
.include stim/held_error.spice

vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

* iref moves as a stand-in for die temperature drift of the held bias; it moves neither RL nor
* the vbc branch
xdiode iref_source iref_source vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror iref iref_source vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbpd pd_src vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xwake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_wake
xbias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n pemwake_bias

* the array's gate load: 255 unit sources and cascodes at full scale into a copy of RL
xsource s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=255 mult=255 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcascode o vbc s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=255 mult=255 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload o vss vss sky130_fd_pr__res_high_po w=2.85 l=11.035
* detector input, kit mim capacitor
xcout o vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option reltol=1e-4
.tran 1u {tstop}
.control
save v(o) v(pd) v(vbp) v(xbias.vbpd)
run
set wr_singlescale
set wr_vecnames
wrdata held_error.dat v(o) v(pd) v(vbp) v(xbias.vbpd)
.endc
.end
