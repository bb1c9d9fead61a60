Pemwake headroom: saturation margins of the array and the bias sinks at codes 0 and 255
.include ../circuit/pemwake_core.spice
.include fixture.spice

vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}
vvss vss 0 0

* the sweep index picks code 0, then code 255
vindex index 0 0
ecode code 0 table {v(index)} = (-0.3,0) (0.3,0) (0.7,255) (1.3,255)
bq0_src q0_src 0 v = {vdd} * (floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bq1_src q1_src 0 v = {vdd} * (floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bq2_src q2_src 0 v = {vdd} * (floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bq3_src q3_src 0 v = {vdd} * (floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bq4_src q4_src 0 v = {vdd} * (floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bq5_src q5_src 0 v = {vdd} * (floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bq6_src q6_src 0 v = {vdd} * (floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
bq7_src q7_src 0 v = {vdd} * (floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))

* inputs through kit buffers; dclk low holds the driver latches transparent
xbq0 q0_src vss vss vdrv vdrv q0 sky130_fd_sc_hd__buf_2
xbq1 q1_src vss vss vdrv vdrv q1 sky130_fd_sc_hd__buf_2
xbq2 q2_src vss vss vdrv vdrv q2 sky130_fd_sc_hd__buf_2
xbq3 q3_src vss vss vdrv vdrv q3 sky130_fd_sc_hd__buf_2
xbq4 q4_src vss vss vdrv vdrv q4 sky130_fd_sc_hd__buf_2
xbq5 q5_src vss vss vdrv vdrv q5 sky130_fd_sc_hd__buf_2
xbq6 q6_src vss vss vdrv vdrv q6 sky130_fd_sc_hd__buf_2
xbq7 q7_src vss vss vdrv vdrv q7 sky130_fd_sc_hd__buf_2
vcontrol_src control_src 0 0
xbpd control_src vss vss vdrv vdrv pd sky130_fd_sc_hd__buf_2
xbtm control_src vss vss vdrv vdrv tm sky130_fd_sc_hd__buf_2
xbdclk control_src vss vss vdrv vdrv dclk sky130_fd_sc_hd__buf_2

xreference iref vss vdrv bench_iref
xcore vdd vss iref pd tm dclk q0 q1 q2 q3 q4 q5 q6 q7 out pad pemwake_core
xload out pad vss bench_load

* V_DSAT of three array cells, from schematic units held at the cells' own terminal voltages,
* because the extracted array renumbers its devices; the array labels the probed middle nets
eprobe_vbp probe_vbp 0 xcore.vbp 0 1
eprobe_vbc probe_vbc 0 xcore.vbc 0 1
eprobe_t0_middle probe_t0_middle 0 xcore.xarray.m_t0_0 0 1
eprobe_t0_drain probe_t0_drain 0 xcore.s_t0 0 1
eprobe_t14_middle probe_t14_middle 0 xcore.xarray.m_t14_15 0 1
eprobe_t14_drain probe_t14_drain 0 xcore.s_t14 0 1
eprobe_b0_middle probe_b0_middle 0 xcore.xarray.m_b0_0 0 1
eprobe_b0_drain probe_b0_drain 0 xcore.s_b0 0 1
xprobe_source_t0 probe_t0_middle probe_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprobe_cascode_t0 probe_t0_drain probe_vbc probe_t0_middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_source_t14 probe_t14_middle probe_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprobe_cascode_t14 probe_t14_drain probe_vbc probe_t14_middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_source_b0 probe_b0_middle probe_vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprobe_cascode_b0 probe_b0_drain probe_vbc probe_b0_middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

.dc vindex 0 1 1
.control
save v(vdd) v(xcore.xarray.m_t0_0) v(xcore.s_t0) v(xcore.xarray.m_t14_15) v(xcore.s_t14) v(xcore.xarray.m_b0_0) v(xcore.s_b0)
save @m.xprobe_source_t0.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_cascode_t0.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_source_t14.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_cascode_t14.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_source_b0.msky130_fd_pr__pfet_01v8[vdsat] @m.xprobe_cascode_b0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xcore.xbias.xmcsink.msky130_fd_pr__nfet_01v8[vdsat] v(xcore.vbc) @m.xcore.xbias.xmdsink.msky130_fd_pr__nfet_01v8[vdsat] v(xcore.xbias.vbpd)
run
let source_t0 = v(vdd) - v(xcore.xarray.m_t0_0) - @m.xprobe_source_t0.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_t0 = v(xcore.xarray.m_t0_0) - v(xcore.s_t0) - @m.xprobe_cascode_t0.msky130_fd_pr__pfet_01v8[vdsat]
let source_t14 = v(vdd) - v(xcore.xarray.m_t14_15) - @m.xprobe_source_t14.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_t14 = v(xcore.xarray.m_t14_15) - v(xcore.s_t14) - @m.xprobe_cascode_t14.msky130_fd_pr__pfet_01v8[vdsat]
let source_b0 = v(vdd) - v(xcore.xarray.m_b0_0) - @m.xprobe_source_b0.msky130_fd_pr__pfet_01v8[vdsat]
let cascode_b0 = v(xcore.xarray.m_b0_0) - v(xcore.s_b0) - @m.xprobe_cascode_b0.msky130_fd_pr__pfet_01v8[vdsat]
let sink_csink = v(xcore.vbc) - @m.xcore.xbias.xmcsink.msky130_fd_pr__nfet_01v8[vdsat]
let sink_dsink = v(xcore.xbias.vbpd) - @m.xcore.xbias.xmdsink.msky130_fd_pr__nfet_01v8[vdsat]
let source_mv = 1000 * vecmin(source_t0)
if 1000 * vecmin(source_t14) < source_mv
  let source_mv = 1000 * vecmin(source_t14)
end
if 1000 * vecmin(source_b0) < source_mv
  let source_mv = 1000 * vecmin(source_b0)
end
let cascode_mv = 1000 * vecmin(cascode_t0)
if 1000 * vecmin(cascode_t14) < cascode_mv
  let cascode_mv = 1000 * vecmin(cascode_t14)
end
if 1000 * vecmin(cascode_b0) < cascode_mv
  let cascode_mv = 1000 * vecmin(cascode_b0)
end
let sink_mv = 1000 * vecmin(sink_csink)
if 1000 * vecmin(sink_dsink) < sink_mv
  let sink_mv = 1000 * vecmin(sink_dsink)
end
let margin_mv = source_mv
if cascode_mv < margin_mv
  let margin_mv = cascode_mv
end
if sink_mv < margin_mv
  let margin_mv = sink_mv
end
print margin_mv source_mv cascode_mv sink_mv
.endc
.end
