.subckt pemwake_bias vdd vss iref vbp vbc halt halt_n sleep awake iso wide narrow park boost boost_n late_n

* reference input, 10 uA at gm/ID 10 (V_SG 1.32 V at ss_cold leaves the iref pin near 0.3 V)
xmref nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4.5 m=9 mult=9 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsiref nref halt_n iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnref nref halt_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sink gate line, 20 uA from twice the reference finger count
xmmir ng nref vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4.5 m=18 mult=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3.6 uA a square keeps V_DSAT of the vbpd sink at 0.13 V at ss_cold
xmsink ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnng ng halt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp diode, 58 unit replicas at 130 uA, so 2.24 uA a unit
xmdiode sdiode vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=58 mult=58 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode replicas, so the diode's source sees the V_SD of the array's sources
* gates on their own vbc copy, so vbpd's 1.2 V fall at restart does not couple into vbc
xmdiodec vbpd vbcd sdiode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=58 mult=58 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdsink vbpd ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=5 m=46 mult=46 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-up of vbpd while halted; it also holds every filter switch off with its gate below its source
xpvbpd vbpd halt_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp noise capacitance, 22 pF of pfet gate, inverted at every corner (V_SG above 1 V)
xcvbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=13 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbp filter, its isolation switch and its two-step bypass
* vbp floats through every sleep. each switch is an nfet with its gate at vss and both terminals
* at vbp or above, so it leaks only through its junctions
* 5.3 Mohm with about 30 pF puts the pole near 1 kHz, below the chain's flicker noise
xrfilter vbpr vbpf vss sky130_fd_pr__res_high_po w=0.35 l=5700
* both ends switched, so the resistor's own capacitance stays apart from vbp's step at sleep entry
* the vbpd end closes at wake-up, so the resistor meets vbp at vbpd's voltage at the join
xniso vbpd awake vbpr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2 ad=0.29 as=0.145 pd=2.58 ps=1.58
xnisov vbpf iso vbp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.24 as=0.12 pd=2.26 ps=1.42
* two fingers with vbp on the shared middle diffusion
xnbypw vbpd wide vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.29 pd=3.16 ps=2.58
* opens last; its channel charge is about 1 fC
* no switch on vbp is narrower than 1 um, because narrower ones leak more at ff_hot
xnbypn vbpd narrow vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.145 pd=2.58 ps=1.58
* p+ diffusions on vbp whose junction leakage to the vdd well cancels that of the three n+ ones
* (about 8 pA per um of isolation edge at 125 C, either type)
xpleak vbp vdd vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* vbc: cascode replica diode below a resistor drop
xpctop ctop sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 16.5 kohm, a 0.33 V drop at 20 uA: the unit source's V_SD, rising with temperature
xrctop ctop cdrop vss sky130_fd_pr__res_high_po w=0.69 l=34
* nine cascode replicas at 20 uA, the array's cascode density
xmcasc vbc vbc cdrop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four sink fingers, 20 uA; saturated at every corner (headroom bench)
xmcsink vbc nvc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbc at vdd turns the array's cascodes off in power-down, so vbp itself can stay where it was
* parked a few ns after sleep begins, once the filter switches have opened
xpcpark vbc park vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbcd, the same drop and replica at a quarter of the current, for the vbp diode's cascodes
xpctopd ctopd sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrctopd ctopd cdropd vss sky130_fd_pr__res_high_po w=0.69 l=136
xmcascd vbcd vbcd cdropd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcsinkd vbcd nvc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbc sink gate line, from nine unit replicas on vbp
* vbp is held through sleep, so this line is right as soon as the switch closes; no cascode, so it
* also conducts while vbc is still at vdd
xmvrep svrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=9 mult=9 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpvrep svrep sleep nvc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvdiode nvc nvc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvpark nvc sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* boost copy of the vbc branch, ten times wider, joined to vbc for the first tens of ns after wake-up
xpctopb ctopb late_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrctopb0 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb1 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb2 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb3 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb4 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb5 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb6 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb7 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb8 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xrctopb9 ctopb cdropb vss sky130_fd_pr__res_high_po w=0.69 l=34
xmcascb vbcb vbcb cdropb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=90 mult=90 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its gate stays on nvc; with the top switch off it pulls vbcb to vss and carries nothing
xmcsinkb vbcb nvc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvcsw vbcb boost vbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvcsw vbcb boost_n vbc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvcbpark vbcb late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pemwake_bias
