Pemwake array: capacitance of the 19 segment nodes tied together at code 255
vvdd vdd 0 {vdd}

* bench bias in place of pemwake_bias: the same replica branches, fed by bench currents
* vbp: four source and cascode stacks closed as a diode at 2.24 uA each
xrep_source_0 rep_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_cascode_0 vbp vbc rep_0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_source_1 rep_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_cascode_1 vbp vbc rep_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_source_2 rep_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_cascode_2 vbp vbc rep_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_source_3 rep_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_cascode_3 vbp vbc rep_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivbp vbp 0 8.96u
* vbc: cascode replica diode at 20 uA below the bias generator's 16.5 kohm drop
xrctop vdd cdrop 0 sky130_fd_pr__res_high_po w=0.69 l=34
xcasc cdrop vbc vbc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
ivbc vbc 0 20u

xarray vdd vbp vbc seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg seg
+ pemwake_array

* the output load sets the segment nodes at full scale; the test current enters at out
vsense out seg 0
xrl out 0 0 sky130_fd_pr__res_high_po w=2.85 l=11.035
itest 0 out dc 0 ac 1

.control
op
let vseg = v(seg)
print vseg
ac lin 1 10meg 10meg
let admittance = i(vsense) / v(seg)
let cap_ff = 1e15 * imag(admittance) / (2 * pi * 10e6)
print cap_ff
.endc
.end
