* reference sink: the chip's nmos mirror pulls iref out of the macro
* 1920 um^2 a side keeps the mirror's own mismatch near 0.2% of iref, so full scale under
* mismatch shows the macro's spread and not the bench's; a larger gate would charge too slowly
* from 10 uA for the start-up benches, which read 1 us after the supply ramp
.subckt bench_iref iref vss vsupply
ireference vsupply nref 10u
xdiode nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror iref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_iref

* detector input and tester load, kit mim capacitors
.subckt bench_load out pad vss
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcpad pad vss sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
.ends bench_load

* digital inputs through kit buffers
.subckt bench_inputs clk_src pd_src tm_src tck_src rst_src c0 c1 c2 c3 c4 c5 c6 c7 clk pd tm tck rst_n code0 code1 code2 code3 code4 code5 code6 code7 vdrv vss
xbclk clk_src vss vss vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpd pd_src vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xbtm tm_src vss vss vdrv vdrv tm sky130_fd_sc_hd__buf_2
xbtck tck_src vss vss vdrv vdrv tck sky130_fd_sc_hd__buf_2
xbrst rst_src vss vss vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbc0 c0 vss vss vdrv vdrv code0 sky130_fd_sc_hd__buf_2
xbc1 c1 vss vss vdrv vdrv code1 sky130_fd_sc_hd__buf_2
xbc2 c2 vss vss vdrv vdrv code2 sky130_fd_sc_hd__buf_2
xbc3 c3 vss vss vdrv vdrv code3 sky130_fd_sc_hd__buf_2
xbc4 c4 vss vss vdrv vdrv code4 sky130_fd_sc_hd__buf_2
xbc5 c5 vss vss vdrv vdrv code5 sky130_fd_sc_hd__buf_2
xbc6 c6 vss vss vdrv vdrv code6 sky130_fd_sc_hd__buf_2
xbc7 c7 vss vss vdrv vdrv code7 sky130_fd_sc_hd__buf_2
.ends bench_inputs
