.subckt pemwake_bias vdd vss iref pd vbp vbc

* supply-ready detector
* the node trips well after a 1 us ramp has ended, so the power-on window closes on a settled supply
xrpor vdd por vss sky130_fd_pr__res_high_po w=0.35 l=520
xcpor por vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xpready notready por vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnready notready por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sleep = pd or not ready
xpawake1 awake_m pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpawake2 awake notready awake_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnawake1 awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnawake2 awake notready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpsleep sleep awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsleep sleep awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost timer, reset at once while asleep
xpt1 t1r sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt1 t1r t1 vss sky130_fd_pr__res_high_po w=0.35 l=105
xct1 vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnt1 t1 sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprun1 run1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun1 run1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* boost = awake and run1
xpboostn1 boost_n awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboostn2 boost_n run1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboostn1 boost_n awake boost_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboostn2 boost_m run1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboost boost boost_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnboost boost boost_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late copy of boost_n, rising a few ns after boost falls
* the boost replicas are shut down only after every join switch has opened, so they leave no step behind
xplate late_n boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlate late_n boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplatep late late_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnlatep late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bypass timer
xpt2 t2r sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt2 t2r t2 vss sky130_fd_pr__res_high_po w=0.35 l=230
xct2 vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnt2 t2 sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprun2 run2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun2 run2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold = not sleep and not run2, engages the vbp filter
xphold1 hold_m sleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphold2 hold run2 hold_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhold1 hold sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnhold2 hold run2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpholdn hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnholdn hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference input
* 5 uA a finger at L 0.5 um: small gate area, so 10 uA charges nref quickly at wake-up
xmref nref nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series switch that opens the iref path in power-down
xsiref nref awake iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnref nref awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sink gate line, 5 uA a finger
* 1:1 copy of xmref
xmmir ng nref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit finger of every sink below, W 2 um L 0.5 um at 5 uA
xmsink ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnng ng sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost copy of the sink gate line, ten times the current at the same density
* switched at its gate: a drain switch moves the gate charge of the mirror and kicks nref
xnnrefb nrefb boost nref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnrefb nrefb boost_n nref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnrefbpark nrefb late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten times xmmir, so the boost sinks see the same density
xmmirb ngb nrefb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ten times xmsink
xmsinkb ngb ngb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsngb ngb boost ng vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnngb ngb late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbp diode, 58 unit replicas at 130 uA, so 2.24 uA a unit
xmdiode sdiode vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=58 mult=58 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cascode replicas, so the diode's source sees the V_SD of the array's sources
xmdiodec vbpd vbc sdiode vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=58 mult=58 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 27 fingers, one over the 26 of the ratio, for the 3.7% the reference mirrors lose at tt
xmdsink vbpd ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=27 mult=27 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down pull-up of vbpd
xpvbpd vbpd awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost diode, 464 unit replicas at 1.04 mA, the density of the vbp diode
* diode and sink share dboost, so the pair is balanced whenever its switch opens and its
* own gate charge, which moves once its current is cut, stays off vbp
xmboost sboost dboost vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2.6 m=464 mult=464 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmboostc dboost vbcb sboost vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=464 mult=464 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbsink dboost ngb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=216 mult=216 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide join switches, so the 1 mA boost current drops little across them
xnboostsw dboost boost vbpd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpboostsw dboost boost_n vbpd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vbp noise capacitance, 22 pF of pfet gate, inverted at every corner (V_SG above 1 V)
xcvbp vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=13 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbp filter and its bypass
* every switched branch lands on vbpd, so switch leakage at 125 C never flows through the filter resistor
* 5.3 Mohm with about 30 pF puts the pole near 1 kHz, below the band where the reference chain's flicker noise counts
xrfilter vbpd vbp vss sky130_fd_pr__res_high_po w=0.35 l=5700
* two fingers with vbp on the shared middle diffusion: junction leakage at 125 C into the 5.3 Mohm
* filter would otherwise offset vbp by about 0.3 mV and drift the output for a millisecond after wake-up
xnbypass vbpd hold_n vbp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=1.45 pd=11.16 ps=0.58
xpbypass vbpd hold vbp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=2.9 pd=21.16 ps=0.58

* vbc: cascode replica diode below a resistor drop
xpctop ctop sleep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 16.5 kohm, a 0.33 V drop at 20 uA: the unit source's V_SD, rising with temperature
xrctop ctop cdrop vss sky130_fd_pr__res_high_po w=0.69 l=34
* nine cascode replicas at 20 uA, the array's cascode density
xmcasc vbc vbc cdrop vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=9 mult=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four sink fingers, 20 uA; saturated at every corner (headroom bench)
xmcsink vbc ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncpark vbc sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost copy of the vbc branch, ten times wider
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
xmcsinkb vbcb ngb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnvbcsw vbcb boost vbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvbcsw vbcb boost_n vbc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvbcbpark vbcb late_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends pemwake_bias
