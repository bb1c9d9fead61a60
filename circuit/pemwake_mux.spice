.subckt pemwake_mux out pad tm vdd vss

* transmission gate
* the nfet sits in its own p-well, which follows out in test mode, so its gate
* needs no more lift than V_T and never sees out + lift against the substrate
xpass out gate pad tub sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpassp out tmb pad vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mode input
* every gate reads tm through an rc of a few ns. the fast edge of the tm pin
* kicked the nand outputs and tmb up to 0.15 V past vdd.
xtm_r tm tmf vss sky130_fd_pr__res_high_po w=0.35 l=35
xtm_c tmf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* wide pulldown, so an edge of out through the gate of xpassp moves tmb little
xtmb_n tmb tmf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmb_p tmb tmf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ring oscillator, runs only while tm is high
* each stage drives a res_high_po into a mim cap, so the next input ramps over
* tens of ns and no output is kicked past a rail by its own gate charge. the
* l 7 um ring this replaces kicked its nodes 0.27 V outside vss..vdd.
* 3 stages of about 300 kohm and 150 fF set a few MHz, so the pump keeps
* refreshing the gate while the tester clock is stopped
xring0_pa ring0 tmf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring0_pb ring0 ring2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring0_na ring0 ring2c ring0_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring0_nb ring0_m tmf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring0_r ring0 ring0c vss sky130_fd_pr__res_high_po w=0.35 l=330
xring0_c ring0c vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xring1_n ring1 ring0c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring1_p ring1 ring0c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring1_r ring1 ring1c vss sky130_fd_pr__res_high_po w=0.35 l=330
xring1_c ring1c vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xring2_n ring2 ring1c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring2_p ring2 ring1c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xring2_r ring2 ring2c vss sky130_fd_pr__res_high_po w=0.35 l=330
xring2_c ring2c vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7

* edge restoring pair
xoscb_n oscb ring2c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoscb_p oscb ring2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xosc_n osc oscb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xosc_p osc oscb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* non-overlapping phases
* each phase rises only after the other has fallen and its rc copy has fallen
* through the nor threshold, so the cross-coupled pump never connects a rising
* plate to out
xpha_pa pha_m osc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpha_pb pha phbd pha_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpha_na pha osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpha_nb pha phbd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphb_pa phb_m oscb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphb_pb phb phad phb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphb_na phb oscb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphb_nb phb phad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* non-overlap delay, an rc copy of each phase read by the other phase's nor
* about 36 kohm and 100 fF hold each rising plate back until the other plate,
* which ramps through its rc, is down to about a tenth of vdd. inverters of l 2 um here
* kicked their outputs 0.37 V outside vss..vdd on every edge, and the large cap
* keeps the kick from the series pfet of the nor small.
xphad_r pha phad vss sky130_fd_pr__res_high_po w=0.35 l=40
xphad_c phad vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xphbd_r phb phbd vss sky130_fd_pr__res_high_po w=0.35 l=40
xphbd_c phbd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* plate drivers
* gated with tm so both plates rest low while tm is low. a plate left high
* would fall on the first edge after tm rises and drive its released boost
* node about 0.9 V below vss.
xplatea1_na platea1 pha platea1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplatea1_nb platea1_m tmf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplatea1_pa platea1 pha vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplatea1_pb platea1 tmf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplatea_n plateda platea1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplatea_p plateda platea1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplateb1_na plateb1 phb plateb1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplateb1_nb plateb1_m tmf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplateb1_pa plateb1 phb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplateb1_pb plateb1 tmf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplateb_n platedb plateb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplateb_p platedb plateb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* plate ramps and out compensation
* each plate reaches its pump cap through about 100 kohm, a ramp of a few ns.
* the divider caps pull out low for the whole non-overlap gap, about 0.5 LSB on
* the pad at ss_hot, so a cap from the complement of each plate returns that
* charge edge for edge. the complement leads by one gate, so its resistor is
* longer to line the ramps up. the cap was trimmed on the mux alone for the
* least pad ripple at ss_hot and ff_hot.
xplatea_r plateda platea vss sky130_fd_pr__res_high_po w=0.35 l=110
xplateb_r platedb plateb vss sky130_fd_pr__res_high_po w=0.35 l=110
xcompa_r compda compa vss sky130_fd_pr__res_high_po w=0.35 l=125
xcompb_r compdb compb vss sky130_fd_pr__res_high_po w=0.35 l=125
xcompa compa out sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xcompb compb out sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55

* complement drivers
* a nor of the phase and tmb is the plate's complement in test mode and rests
* low while tm is low, where a small nfet holds each compensation node at vss.
* resting on its ramp resistor alone, each cap hung an rc of about 6 ns on
* out, and that tail stretched the full-scale step to 30.7 ns at ss_hot. a
* clamp to vdd, which the nand's high rest would need, saw vdd across it when
* out's fall pushed the node below vss in test mode.
* the series pfets are twice as wide as the nand's single pullup, for the same
* edge, and the one on tmb sits at vdd so their middle node stays at vdd in
* test mode.
xcompda_pa compda_m tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcompda_pb compda pha compda_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcompda_na compda pha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcompda_nb compda tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcompdb_pa compdb_m tmb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcompdb_pb compdb phb compdb_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcompdb_na compdb phb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcompdb_nb compdb tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a few kohm against the 45 fF cap, so the cap is plain load on out
xcompa_off compa tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcompb_off compb tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pump referenced to out
* boosta and boostb swing between out and out + lift, and the pfet pair passes
* the higher one to the gate. the pfet well is the gate node, the highest node
* in test mode.
* the divider caps to out set the lift near 0.6 vdd and make the gate follow a
* fall of out, so gate to out stays under 1.98 V after the 255 to 0 wrap
xpumpa boosta platea sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpumpb boostb plateb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xdividea boosta out sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xdivideb boostb out sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xchargea out boostb boosta tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchargeb out boosta boostb tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate hold
* both boost nodes sit at out during the non-overlap gap, when the select pair
* conducts backwards. long select channels and a hold cap to out keep the gate
* droop to a few hundred mV, so the p-well stays tied to out.
xselecta gate boostb boosta gate sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselectb gate boosta boostb gate sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold gate out sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* gate floor
* holds the gate near vdd - V_T in test mode, so the first pump cycle after tm
* rises does not have to charge it from vss. without it that boost node fell
* 0.28 V below vss at ff_hot when its plate first fell.
xprime vdd tmf gate tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p-well in deep n-well
* tied to out through the boosted gate in test mode, to vss otherwise
xtub out gate tub tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtuboff tub tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* est. well junction, 80 um2 and 36 um of edge near 1 V reverse bias
* a capacitor, because the kit's pw2dn diode stops ngspice with a time step too
* small at ff_hot and ss_hot; its reverse leakage is negligible
cwell tub vdd 35f

* off state: gate and both pump nodes to vss while tm is low
* the cascodes sit in the p-well with their gates at vdd, so no pulldown sees
* out + lift across a junction, and the long lower devices keep the leakage
* low at 125 C
xoffg_c gate vdd offg_m tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffg_s offg_m tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffa_c boosta vdd offa_m tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffa_s offa_m tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffb_c boostb vdd offb_m tub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffb_s offb_m tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* est. wire loads on the boosted nodes
cwire_boosta boosta vss 3f
cwire_boostb boostb vss 3f
cwire_gate gate vss 3f

.ends pemwake_mux
