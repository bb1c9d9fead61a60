.subckt pemwake_wake vdd vss pd halt halt_n sleep awake iso wide narrow park boost boost_n late_n

* supply-ready level detector
* one pfet threshold against a resistor, so the trip spreads over one threshold's range, not two:
* ready above 1.1 to 1.4 V and not ready again below 1.0 to 1.3 V over the corners
* long devices are stacks of 10 um ones: at 125 C the 20 um bin makes the solver crawl near 0 V
xplevel1 plevel_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xplevel2 level vss plevel_1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xphyst1 physt_1 notready vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xphyst2 level notready physt_1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xrlevel level vss vss sky130_fd_pr__res_high_po w=0.35 l=3500
xpready notready level vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnready notready level vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* supply slope detector
* the capacitor holds slope high while vdd rises faster than about 8 V/ms, and the sink drains
* it within 60 to 145 us once the supply is still. it is free only while vbp is fresh
xpfoot1 pfoot_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfoot2 pfoot_2 vss pfoot_1 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfoot3 pfoot_3 vss pfoot_2 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfoot4 pfoot_4 vss pfoot_3 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfoot5 pfoot_5 vss pfoot_4 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfoot6 foot vss pfoot_5 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnfoot foot foot vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
xcslope vdd slope sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xnsink1 slope foot nsink_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsink2 nsink_1 foot nsink_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsink3 nsink_2 foot nsink_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsink4 nsink_3 foot nsink_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsink5 nsink_4 foot nsink_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsink6 nsink_5 foot vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnslope slope stale vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpsettled settled slope vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78
xnsettled settled slope vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* halt = pd and stale
* the bias runs after power-on whatever pd is, until its first load of vbp is done
xphaltn1 halt_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphaltn2 halt_n stale vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhaltn1 halt_n pd halt_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhaltn2 halt_m stale vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphalt halt halt_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhalt halt halt_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* sleep = halt or not ready
xpawake1 awake_m halt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpawake2 awake notready awake_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnawake1 awake halt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnawake2 awake notready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpsleep sleep awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsleep sleep awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbc boost timer, reset at once while asleep
xpt1 t1r sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt1 t1r t1 vss sky130_fd_pr__res_high_po w=0.35 l=40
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
* the boost replica is shut down only after its join switches have opened, so it leaves no step behind
xplate late_n boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnlate late_n boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* join timer, about 1.5 us at tt: the reference chain restarts from the rails in under 1 us
xpt2 t2r sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt2 t2r t2 vss sky130_fd_pr__res_high_po w=0.35 l=1150
xct2 vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnt2 t2 sleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprun2 run2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun2 run2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* join = awake and not run2, held off while a fresh vbp waits for the supply to settle
xpjoinn1 join_n awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoinn2 join_n done2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoinn3 join_n stale join_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpjoinn4 join_p settled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoinn1 join_n awake join_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoinn2 join_m done2 join_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoinn3 join_s stale vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoinn4 join_s settled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdone2 done2 run2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndone2 done2 run2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpjoin join join_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnjoin join join_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* first release timer, started by join
xpt3 t3r join_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt3 t3r t3 vss sky130_fd_pr__res_high_po w=0.35 l=230
xct3 vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnt3 t3 join_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprun3 run3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun3 run3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second release timer, started when the first runs out
xpt4 t4r run3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt4 t4r t4 vss sky130_fd_pr__res_high_po w=0.35 l=230
xct4 vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=18 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnt4 t4 run3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprun4 run4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrun4 run4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* fresh latch: set while the supply is not ready, cleared once the narrow bypass switch is open
* vbp holds nothing worth keeping until then, so the filter stays bypassed. the clear waits for
* the narrow gate itself to be down, because it raises halt, and halt's vbpd pull-up must not
* reach vbp through a closing switch
xpdone4 done4 run4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndone4 done4 run4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* trips near 0.6 V, below vbp plus the narrow switch's threshold at every corner
xpopened opened narrow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnopened opened narrow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfresh1 fresh_m1 done4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfresh3 fresh_m1 opened vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfresh2 fresh stale fresh_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfresh1 fresh done4 fresh_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnfresh3 fresh_s opened vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnfresh2 fresh stale vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpstale1 stale_m1 notready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpstale2 stale fresh stale_m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstale1 stale notready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnstale2 stale fresh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* filter switch gates
* iso = fresh or join; wide = run3 and (fresh or join); narrow = run4 and (fresh or join)
* each gate rises through about 300 kohm into 200 fF and falls at once, so the vbp diode takes
* the switches' gate charge as it comes rather than vbp
xpison1 iso_nm fresh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpison2 iso_n join iso_nm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnison1 iso_n fresh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnison2 iso_n join vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpisobuf iso_r iso_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xriso iso_r iso vss sky130_fd_pr__res_high_po w=0.35 l=330
xciso iso vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnisobuf iso iso_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpwiden1 wide_nm fresh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwiden2 wide_n join wide_nm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwiden3 wide_n run3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwiden1 wide_n fresh wide_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwiden2 wide_n join wide_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwiden3 wide_ns run3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwide wide_r wide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrwide wide_r wide vss sky130_fd_pr__res_high_po w=0.35 l=330
xcwide wide vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnwide wide wide_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpnarrown1 narrow_nm fresh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnarrown2 narrow_n join narrow_nm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnarrown3 narrow_n run4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnnarrown1 narrow_n fresh narrow_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnarrown2 narrow_n join narrow_ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnnarrown3 narrow_ns run4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpnarrow narrow_r narrow_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrnarrow narrow_r narrow vss sky130_fd_pr__res_high_po w=0.35 l=330
xcnarrow narrow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnnarrow narrow narrow_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* vbc park
xppark1 park_n awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpark1 park_n awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppark2 park park_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpark2 park park_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends pemwake_wake
