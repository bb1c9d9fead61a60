.subckt pemwake_timer vdd vss sleep tick

* sleep inverse
xpsleep sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnsleep sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp: recharged to vdd by each pulse, then drained through rlong
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=30.5
* refills the ramp within tens of ns, well inside the shortest pulse
xprefill ramp pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnclear ramp sleep_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* rlong sets both the period and most of the supply current, so it is as long as the area allows
xrlong1 ramp long1 vss sky130_fd_pr__res_high_po w=0.35 l=5900
xrlong2 long1 long2 vss sky130_fd_pr__res_high_po w=0.35 l=5900
xrlong3 long2 long3 vss sky130_fd_pr__res_high_po w=0.35 l=5900
xndrain long3 pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ramp threshold, falling
* the input sits mid-rail for most of the period, so the stacks are long to starve the crowbar current
* long devices are 0.6 wide: in the 0.42 bin pclm turns negative at ss and the solver stalls
xpdrain1 drain_p ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpdrain2 drained ramp drain_p vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xndrain2 drained ramp drain_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xndrain1 drain_n ramp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpdrainf drain_p drained vss vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xndrainf drain_n drained vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpdrained drained_n drained vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndrained drained_n drained vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpset set drained_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnset set drained_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pulse latch, held clear until sleep
xlatchset set pulse vss vss vdd vdd pulse_b sky130_fd_sc_hd__nor2_1
xlatchclr done sleep_n pulse_b vss vss vdd vdd pulse sky130_fd_sc_hd__nor3_1
xppulse pulse_n pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnpulse pulse_n pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pulse width timer
xpfill fill pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrwidth fill width vss sky130_fd_pr__res_high_po w=0.35 l=1800
xcwidth width vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xnempty width pulse_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42

* width threshold, rising
xpfull1 full_p width vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfull2 full_n width full_p vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnfull2 full_n width full_m vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnfull1 full_m width vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfullf full_p full_n vss vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnfullf full_m full_n vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpdone done full_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xndone done full_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divide by 16, counting pulse ends
xcount1 pulse_n count1_n sleep vss vss vdd vdd count1 count1_n sky130_fd_sc_hd__dfrbp_1
xcount2 count1_n count2_n sleep vss vss vdd vdd count2 count2_n sky130_fd_sc_hd__dfrbp_1
xcount3 count2_n count3_n sleep vss vss vdd vdd count3 count3_n sky130_fd_sc_hd__dfrbp_1
xcount4 count3_n count4_n sleep vss vss vdd vdd count4 count4_n sky130_fd_sc_hd__dfrbp_1

* armed after the first wrap, so the pulse that starts the ramp at wake is never a tick
xarmed count4_n vdd sleep vss vss vdd vdd armed armed_n sky130_fd_sc_hd__dfrbp_1

* tick on the pulse at count zero
xzero count1_n count2_n count3_n count4_n vss vss vdd vdd zero_n sky130_fd_sc_hd__nand4_1
xtick zero_n pulse_n armed_n vss vss vdd vdd tick sky130_fd_sc_hd__nor3_1

.ends pemwake_timer
