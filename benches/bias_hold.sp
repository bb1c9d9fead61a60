Pemwake bias_hold: pemwake_bias alone after a 1 ms sleep, held vbp and the reference chain's restart
.include ../circuit/pemwake_wake.spice
.include ../circuit/pemwake_bias.spice
.include fixture.spice
.include stim/bias_hold.spice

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

* the operating point is awake; pd rises, stays high for 1 ms and falls again
.option reltol=1e-4
.tran 1u {tstop}
.control
save v(o) v(pd) v(vbp) v(vbc) v(xwake.join) @m.xbias.xmmir.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmdsink.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]
run
set wr_singlescale
set wr_vecnames
wrdata bias_hold.dat v(o) v(pd) v(vbp) v(vbc) v(xwake.join) @m.xbias.xmmir.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmdsink.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmdiode.msky130_fd_pr__pfet_01v8[id]
.endc
.end
