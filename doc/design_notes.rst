Design notes
============

Each note records a design failure met while building Pemwake, with its cause and the fix, and
each attempt at a limit that is still missed. Figures name the run that produced them. Unless a
note says otherwise they come from the schematic, with estimated wire loads.

Sizing
------

Tables at one width misled the sizing
   The first gm/ID tables were swept at W 1 µm only. A 3 µm pfet carries about 35% less current
   per micron at the same V_SG, so widths taken from those tables were off by that much. The
   tables are now swept at 1, 2, 4 and 8 µm and ``sizing/lookup.py`` solves for the width
   across them.

The planned unit source does not reach gm/ID 8
   L 2.6 µm with W·L 5.5 µm² (W 2.1 µm) gives gm/ID 6.7 and V_DSAT 0.26 V at tt, 0.30 V at
   ss_hot, which the headroom cannot absorb. The unit source is W 3.0 µm, L 2.6 µm (gm/ID 7.9,
   V_SG 1.24 V, V_DSAT 0.22 V at tt, from ``pfet_tt_L2.6_W4_vds0.9.csv``). The larger area also
   lowers the mismatch: the kit's mismatch model gives σ(I)/I of 1.69 to 1.76% across the 255
   units of one sample (five samples at tt, array bench with ideal bias in the bench only).

Array and output
----------------

Switch source higher than planned at full scale
   With out at full scale the steering switch is in triode and its source follows out, so the
   segment node sits at 1.16 V at ss_cold instead of the 1.08 V budgeted. The cascode margin at
   ss_cold is still positive (85 mV at a source V_SD of 0.30 V).

Source V_SD must rise with temperature
   With the unit source held at a fixed V_SD of 0.30 V, its saturation margin at ss_hot is 41 mV
   against the 80 mV budget. At 0.36 V the ss_hot margin is 102 mV but the cascode at ss_cold
   keeps only 25 mV against 50 mV. The source V_SD therefore has to be about 0.30 V cold and
   0.34 to 0.36 V hot, which the vbc generator must provide.

Segment nodes add capacitance at out
   At code 255 the switches are deep in triode and every segment node follows out. The
   capacitance at out, switches included but not the 1 pF detector, is 220 fF at tt, 1.03 pF at
   ss_hot and 0.60 pF at ff_hot (admittance at 10 MHz, array bench). About 300 fF of this is the
   estimated segment wiring and the rest is cascode drain junction and overlap capacitance. The
   budget was 0.6 pF, so the 25 ns settling row is at risk at ss_hot. A cascode of W 2 µm
   instead of 4 µm removed about 230 fF but lowers vbc at ss_cold, and was not adopted. Short
   segment wiring in the layout is the other lever.

Bias generator
--------------

Boost landed 12 mV high
   A switch in the drain of the boost mirror lowered its V_SD, so the boost currents ran about
   6% low and vbp landed high. The boost mirror is now switched at its gate.

Step on vbp and vbc when the boost ended
   The boost sinks and the boost diodes turned off at different moments, which left +50 mV on
   vbp and +250 mV on vbc. Each boost diode now shares a node with its own sink behind a switch,
   the boost vbc branch has a node of its own, and a delayed copy of the window shuts the boost
   replicas down only after those switches have opened.

Gate charge of the boost diode
   With its gate on vbp, the boost diode's gate charge moved onto vbp when its current was cut
   (+40 mV). Its gate now sits on its own node, and vbp has a separate 22 pF MOS capacitor.

Slow landing through the filter bypass
   The bypass switch had about 1 kΩ against the 30 pF line. It is now W 10 µm (nfet) and
   W 20 µm (pfet).

Switch leakage through the filter
   At ff_hot a W 10 µm, L 0.15 µm pfet leaks 230 nA. Every switched branch now lands on vbpd,
   on the driven side of the filter, and the timing logic uses L 0.5 µm pfets.

Replica copied the planned unit, not the drawn one
   The first bias replica used the plan's W 2.1 µm unit source while the array uses W 3.0 µm,
   so the array current would not have followed the replica over corners. The vbp diode is now
   58 copies of the W 3.0 µm unit at 130 µA, and the boost diode 464 copies.

Full scale 3% low
   Full scale at tt was 0.777 V (transfer bench, tt, schematic) with 130 µA in the 58-unit
   replica, because the short (L 0.5 µm) reference mirrors lose about 3.7% to channel-length
   modulation. The vbp sink has 27 fingers instead of 26, and the boost sink 216 instead of
   208 to keep the 8:1 density.

Mirror copies simulated with one finger's mismatch
   Every mirror, replica and boost copy in the bias was written as m = N alone, so each copy
   drew one finger's mismatch for all N fingers. With mult = N added to each of them, 6
   mismatch samples of the wakeup bench at tt gave wake-up from 125 to 249 ns (3 of them over
   200 ns) and a final full-scale output from 0.678 to 0.859 V, σ 0.067 V or 8.3% (``signoff
   sim signoff/pemwake.toml wakeup --corner tt --samples 6``, schematic, with the W 4 µm,
   L 2 µm reference sink of the benches). The spread is in the circuit and not only in its
   simulation: the reference mirrors are W 2 µm, L 0.5 µm fingers.

Bench reference sink
   The benches' reference sink, which stands for the chip's reference, was a W 4 µm, L 2 µm
   nfet pair whose own mismatch (about 2% of iref over 16 samples) landed in full scale. It is
   now W 4 µm, L 20 µm with m = 24 and mult = 24 on each side (0.18% expected). A sink with
   3200 µm² a side (0.1%) charged its own gate too slowly for the start-up benches: 10 µA
   left it 0.56% low 1 µs after the supply ramp. With the larger sink on the old bias, the
   wakeup bench at tt (no mismatch) no longer settled: the sink's drain capacitance at the iref
   pin pulled nref far below its operating point when the pin switch closed, the boost copies
   overshot, and the output was still 5% high when the filter bypass opened.

Wake-up under mismatch, attempt 1
   The mult = N run above is the first attempt: the small reference and boost mirrors are
   fast to restart but their landing is off by 10 to 20% of full scale in some samples, and
   the normal branch then needs about 45 ns a time constant to remove it.

Reference chain too slow to restart when matched
   At the area that matches to 1% (about 70 µm² a pfet, 130 µm² an nfet pair), nref, ng and
   their boost copies carry several pF, and 10 µA needs 360 ns or more to move them from the
   rails, past the 134 ns boost window. A matched chain cannot restart from the rails inside
   the wake-up budget, so it no longer has to (next note).

Wake-up under mismatch, attempt 2: vbp held through sleep
   vbp now keeps its operating voltage through power-down. Sleep pulls vbc to vdd, which turns
   off every cascode of the array, so the unit sources carry no current while their gates stay
   at vbp. The 5.3 MΩ filter is switched at both ends, the bypass and isolation switches are
   nfets whose gates sit at vss while both their terminals are at vbp or above, and p+
   diffusions on vbp cancel the junction leakage of the n+ ones. The vbp boost branches are
   gone. At wake-up only vbc has to move: a sink line derived from nine unit replicas on the
   held vbp sets it, and a ten-times boost copy lands it within the first tens of ns. The
   reference chain (now W 5 µm, L 4.5 µm pfet fingers and W 4 µm, L 5 µm nfet fingers) restarts
   from pd's fall behind the isolated vbp, and the filter joins vbp to vbpd again only 1.5 µs
   later, through the bypass, which is then released in two steps. Figures, schematic with the
   extracted array: wake-up 80.3 ns at tt (wakeup bench, tt); 74.3 to 90.5 ns over 20 samples at
   tt and 30.6 to 109.5 ns over 20 samples at ss_hot (wakeup_mismatch, ``--samples 20``); vbp
   droop over a 1 ms sleep 0.021 mV at tt and 0.025 mV at ff_hot, and the chain settles to
   0.2% 728 ns (tt) and 548 ns (ff_hot) before the join (bias_hold bench).

Kick at the join after a long sleep
   The wakeup bench at ff_hot woke in 1452 ns on its last wake: a 1 ms sleep, then a 50 ns and
   a 300 ns sleep, each after 600 ns awake, so vbp was not joined in between. At the join vbp
   fell 0.31 mV and out rose 0.65 LSB above its final value for about 25 ns (wakeup bench,
   ff_hot, schematic with the extracted array). Both ends of the filter resistor had floated
   from the first sleep to the join, its own capacitance had leaked away from vbp, and joining
   it shared that charge with vbp. Half-width charge dummies on the three switches, tried
   first, did not touch this and raised the held droop to 0.52 mV over 1 ms at ff_hot through
   their own diffusions, so they were removed. The resistor's vbpd end now closes at wake-up,
   and the resistor follows the restarting chain, so it meets vbp at vbpd's voltage. The same
   bench then gave 87.8 ns at ff_hot and 80.4 ns at tt, and the droop was back at 0.025 mV
   (bias_hold, ff_hot). The bypass step rose from 0.059 to 0.095 LSB at ff_hot (limit 0.1).

Kick of the switch gates at the join
   With the resistor fixed, the first whole CI run (commit 57eda5e) still gave 1444 ns at ss_cold
   on the wakeup bench's last wake: the iso, wide and narrow gates rose in about a nanosecond at
   the join, their overlap charge lifted vbp 0.28 mV (vbp sits at 0.29 V there, so the switches
   have their largest overdrive), and out dipped 0.52 LSB below its final value for about 5 ns.
   Each gate now rises through about 300 kΩ into 200 fF and falls at once, so the vbp diode takes
   the gate charge as it comes. Wake-up is then 33.4 ns at ss_cold, 81.1 ns at tt, 107.2 ns at
   ss_hot and 89.1 ns at ff_hot, and the bypass step 0.061 to 0.071 LSB (wakeup bench, each
   corner, schematic with the extracted array).

Open: held value over short bursts (attempt 1)
   The burst_hold bench sleeps eight times for 300 ns after 600 ns awake, so vbp is never joined
   between the sleeps. The held output then moves 0.025 LSB a cycle at tt, 0.0055 at ff_hot,
   0.080 at ss_cold and 0.089 at ss_hot, and ends 0.75 LSB off at ss_hot and 0.63 LSB off at
   ss_cold against 0.5 (burst_hold bench, schematic). vbp keeps its value through each sleep
   and steps about 40 mV when the array turns off and back, and it is this round trip that
   leaves 50 to 100 µV behind at the slow corners. The loss depends on the integration method:
   the bias alone at ss_hot loses 87 to 103 µV a cycle with the trapezoidal rule and 51 µV with
   gear (a scratch deck of the same cycles, not committed), so part of it may be the simulator's
   charge error on the nonlinear gate capacitance of the 255 sources. No fix is built. A refresh
   that does not wait for the restarting reference chain, or a reference chain that is held as
   well, would remove it.

Held value over short bursts (attempt 2): a solver charge error
   A convergence run of the same cycles (bias alone at ss_hot, scratch decks, not committed)
   found that the drift per cycle falls with the solver's tolerances: 51 µV with gear at reltol
   1e-4, 28 µV with chgtol 1e-17, 11 µV at reltol 1e-5, 5 µV at reltol 1e-5 with chgtol 1e-17,
   and 0.3 to 1.3 µV at reltol 1e-6 with chgtol 1e-18. The default chgtol of 1e-14 C is larger
   than the 1.9 fC that vbp's 37 pF loses in one cycle, so Newton's charge criterion let the loss
   through. vbp has no DC path through a burst, and the loss is not physical. The burst_hold
   deck now runs with reltol 1e-6, chgtol 1e-18 and gear, about a minute a corner, and the row
   reads 0.110 LSB at ss_hot, 0.100 at ff_hot, 0.0085 at ss_cold and 0.00003 at tt (burst_hold
   bench, schematic, `signoff sim` at the four corners after commit 22f16f2). What is left at
   the hot corners is the held value's offset from the joined one, the same 0.09 to 0.10 LSB
   after the first sleep as after the eighth, and the drift is 0.001 LSB a cycle. The other
   benches keep reltol 1e-4: each of them holds vbp through one sleep at most, where the same
   error is one cycle's 0.1 LSB or less.

Burst bench stopped on a timestep too small
   With the wake controller in a cell of its own, the burst_hold bench stopped at ss_cold on a
   timestep too small at a pd edge (CI run of de78266, clean clone), and at ff_hot when its
   maximum step was cut to 10 ns. The netlist is the same devices in another order, so the
   solver's path changed. chgtol is now 1e-17 in place of 1e-18, at reltol 1e-6 with gear, and
   the row reads 0.0006 LSB at tt, 0.0087 at ss_cold, 0.109 at ss_hot and 0.098 at ff_hot,
   against 0.00003, 0.0085, 0.110 and 0.100 before (``signoff sim`` at the four corners), with
   the same drift of about 0.001 LSB a cycle.

Little room in the late start-up at ss_hot
   The CI run of e43a934 read 0.49 LSB at ss_hot for start-up with a late pd (limit 0.5), and
   0.078 LSB at ss_cold; the saturation margin is 50.2 mV at ss_cold (limit 50 mV). The late
   start-up was set by the held vbp, which sat at vdd until the late wake-up. With the power-on
   load (First wake after power-on with pd high, below) the bias is loaded before pd falls, and
   the row reads 0.108 LSB at ss_hot and 0.130 LSB at ss_cold. The saturation margin is set by
   the array's cascode at code 255 at ss_cold, where RL at its high corner puts out at 0.854 V:
   50.2 mV, against 147 mV for the source and 59 mV for the bias sinks (headroom bench, CI run
   of 907a8df). No change of this stage touches it.

   In the CI run of 8f6a88a, with the slope detector, the row is read 1 µs after pd is released
   10 µs after the ramp, inside the power-on load, and reads 0.108 LSB at ss_hot and 0.022 LSB
   at ss_cold. The saturation margin is still 50.2 mV at ss_cold, set by the same cascode. The
   full-scale spread under mismatch came out at 0.94% against 1% in that run, because the wake
   controller's new devices moved the fixed-seed draws (0.71% in the CI run of 9ad7e35), so the
   spread has less room than the earlier draws showed.

Held-vbp limit
   The droop of 0.025 mV a millisecond at ff_hot is 0.05 LSB at full scale, so the held value
   would stay inside 0.5 LSB for about 10 ms of sleep at the worst leakage, by extrapolation. After a longer sleep the
   output is off by the droop until the join, 1.4 to 1.5 µs after wake-up, and then settles
   through the bypass. Only the 1 ms sleep is simulated.

Wake-up in use
--------------

Every wake-up row was met with the bias held still, so the held bias was put to the test with
the conditions that move in use, on ``pemwake_bias`` and ``pemwake_wake`` alone with a lumped
255-unit load and a copy of RL (``signoff sim signoff/pemwake.toml BENCH --corner CORNER``, the
circuit of commit 4eba37d with the wake controller split into its own cell, four corners, a few
seconds a corner). The held value is corrected only at the join, 1.4 to 1.5 µs after pd falls,
so every figure below is the stale held value itself:

.. list-table::
   :header-rows: 1

   * - Bench, error 200 ns after pd falls at code 255
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ``wakeup_drift``: iref moved by 3% during the sleep (four cases)
     - 7.67 LSB
     - 7.66 LSB
     - 7.59 LSB
     - 7.66 LSB
   * - ``wakeup_supply``: vdd moved to the other end of its range mid-sleep
     - (3.11 LSB, to 1.98 V)
     - 8.42 LSB
     - (5.10 LSB)
     - 5.62 LSB
   * - ``wakeup_long``: a 1 s sleep, gmin 1e-15
     - 0.66 LSB
     - 2.15 LSB
     - 67.3 LSB
     - 313 LSB

After the CI run of 000e0e2 the 1 pF detector load of these decks, an ideal capacitor until
then, became the kit's MIM capacitor of the other benches. ``signoff sim`` at the four corners
then read 7.58 to 7.67 LSB (wakeup_drift), 8.42 and 5.65 LSB (wakeup_supply) and 0.66 to
313 LSB (wakeup_long), within 0.6% of the figures above.

The ``held_error`` bench steps iref by 0.2% to 10% before each of 14 wakes, and the error at
200 ns is linear in the held error, about 2.5 LSB per percent at tt and at ss_hot, so the held
bias serves only about 0.2% of drift, which is some 0.2 K of die temperature.

Held chain, attempt 1
   The plan of the wake-up budget: nref and ng held on their gates by opening each diode
   connection and then cutting the current, the vbp diode's drain joined to its gate once vbc
   has landed, the bypass closed through sleep, the 17 pF MOS capacitor taken off vbp. The
   error was 80 to 82 LSB at tt (``wakeup_drift``, scratch circuit, not committed). Each held
   gate stepped 70 to 80 mV at sleep entry (nref up, ng down, vbp up) as its devices went into
   triode with their gates floating. At wake-up the diode switches closed at once with the
   current switches, so the steps reversed only in part, and joining nref's drain and the iref
   pin, which the chip's sink had pulled to vss, dragged nref from 0.61 to 0.44 V.

Held chain, attempt 2
   The diode connections closed 8 ns after the current switches, so every drain could return
   while its gate still floated. nref came back to 0.62 V before the switch closed, but the
   pin was still near vss, and closing the switch took nref to 0.45 V again: 87 LSB at tt.

Held chain, attempt 3
   One-finger and then full-size matched copies of the nref and ng diodes precharged the pin
   and the drains for the first 30 ns, and two vbp units precharged the diode's drain until it
   was joined. nref's dip fell to about 40 mV, but the precharge devices' own charge and the
   diode drain (pulled to 1.45 V by the landing diode) kicked vbp when it was joined, and ng
   followed nref's dip: 76 to 78 LSB at tt (scratch circuit, not committed). The reviewer's
   findings B1 and B4 name the same two faults.

Held chain, attempt 4
   Two other ways of stopping the chain were tried on the bias deck at tt (scratch circuits, not
   committed). A shared source switch under each pair, opened after its diode connection, let
   the floating source creep down through the channels and took the held gate with it: nref
   fell from 0.61 to −0.23 V and ng rose to 1.06 V over an 8 µs sleep (85.6 LSB). With the
   nref diode left connected and restarting at each wake-up, so that it charges the pin itself,
   and only the mirror's gate held, nref still carried the mirror's triode step of 70 mV through
   the sleep and met the restarted diode 25 mV low, and ng 60 mV low: 88 to 94 LSB.

Bound from a chain that never stops
   To see whether the plan can work at all, a scratch deck kept the chain running through sleep
   and vbp on the bypass, and stepped iref by 3% directly at the pin at the moment pd fell (a
   step through the bench's sink would be slowed by the sink's own 1920 µm² mirror). The error
   at 200 ns was 0.35 to 4.06 LSB with the 17 pF capacitor and 0.08 to 0.33 LSB without it, at
   the four corners. So the chain's speed is enough once the MOS capacitor is off vbp, and what
   the design lacks is a way to stop the chain in sleep that leaves no charge on its held
   gates: every gate must float until every drain of its stage is back at its operating voltage,
   and the iref pin must be charged without drawing on nref. No circuit that does this was built.
   The wakeup_drift, wakeup_supply and wakeup_long rows stay open with the figures of the
   circuit as built, which are also the best of the four attempts.

Refresh timer
-------------

The refresh that the held bias needs in a long sleep is not built, but its timer is
(``circuit/pemwake_timer.spice``, not yet in the macro). A 1.9 pF MIM capacitor is charged to
vdd and drains through about 16 MΩ of res_high_po. A long-channel Schmitt trigger sets a latch
when it has fallen to about 0.45 V, the latch's pulse recharges it, and a second small RC ends
the pulse after 1.5 to 2.3 µs. Four kit flip-flops divide by 16, and a fifth arms the tick at
the first wrap, so the first tick comes one whole period after sleep rises. While sleep is low
both capacitors are held at vss and the logic is cleared. Figures from ``signoff sim`` of the
timer bench at the four corners (scratch configuration, before it joined signoff/pemwake.toml):

.. list-table::
   :header-rows: 1

   * - Corner
     - Period
     - Tick width
     - Current, one period
     - Current, sleep low
   * - tt
     - 989 µs
     - 1.65 µs
     - 0.127 µA
     - 0.27 nA
   * - ss_cold
     - 1333 µs
     - 1.95 µs
     - 0.075 µA
     - 0.19 nA
   * - ss_hot
     - 1220 µs
     - 2.31 µs
     - 0.098 µA
     - 0.96 nA
   * - ff_hot
     - 810 µs
     - 1.54 µs
     - 0.268 µA
     - 40.5 nA

gmin 1e-15 moves none of these at ff_hot. Half of the current recharges the timing capacitor.
The timer holds about 19,500 µm of 0.35 µm resistor and 1,126 µm² of MIM, more than the
array's area, which the layout of the refresh will have to revisit. Mismatch, a supply ramp
and sleep falling inside a cycle were not simulated.

Counter miscounted at the default tolerances
   The flip-flop nodes hold a few fC, so with the default chgtol and trtol one step covered a
   whole ripple and the count came out wrong. The bench sets reltol 1e-4, chgtol 1e-16 and
   trtol 1, which counts correctly at every corner.

Solver stalls at ss in the narrow bin
   nfets 0.42 µm wide and 8 to 20 µm long have a negative pclm in the kit model at ss, and the
   runs stopped with a timestep too small. Every long device of the timer is 0.6 µm wide.

Power-on and clocks
-------------------

Clocks in power-down
   clk toggling at 40 MHz while pd was high clocked the register and opened and closed the 19
   driver latches at every edge, 25.9 µA at ff_hot (design review, R4.11). Each clock now passes
   a kit clock gate (sky130_fd_sc_hd__dlclkp_1) enabled by pd low, ahead of the clock mux, so
   neither the register nor dclk moves while pd is high, and a code clocked then is dropped.
   The gate samples pd while its clock is low, so a pulse that has started finishes. The flow
   treats pd as asynchronous (a false path from the pd port). The powerdown bench adds a
   clocked copy of the logic, the dclk wire and the 19 drivers with their switch gates on a
   supply of its own, held in power-down while clk runs at 40 MHz and tck at 2 MHz, and the row
   is the worst static window of the whole macro plus the copy's current with the clocks
   running less its current with them stopped. The macro has no refresh, so there is no third
   part. At ff_hot the static current is 2.28 µA in its worst window and the running clocks
   add 0.31 µA, 2.59 µA in all against 5 µA, and the copy's dclk stays at zero (powerdown
   bench, ``signoff sim`` on commit 8823e88). The windows open after the power-on load (next
   note), which draws about 0.78 mA, pd high or not (powerdown bench at tt). The level and
   slope detectors (Slow supply ramps, below) stretch the load until the supply has settled,
   and they add 0.9 µA of static current: 3.18 µA static and 3.48 µA in all at ff_hot
   (powerdown bench, CI run of 8f6a88a, windows 100 µs after the ramp). The deck's largest step
   went from 5 to 50 ns, so the longer record costs no more time (9.6 minutes).

Power-down windows inside the power-on load
   The make crossings run of 8f6a88a read 780.9 µA at ff 125 °C 1.62 V with high resistors,
   because the power-on load there lasts 112 µs after the ramp (scratch deck of the
   detectors), past the 100 µs at which the powerdown bench opened its windows, so the windows
   read the awake macro. The windows now open 200 µs after the ramp, beyond the longest load
   over the corners (145 µs at ss_cold).

First wake after power-on with pd high
   With pd held high through power-on, the bypass tied vbp to vbpd, which the power-down pull-up
   held at vdd, and the first wake was −255 LSB at 200 ns (R4.5). The wake controller now runs
   the bias once after power-on whatever pd is: the chain is halted by halt = pd and not fresh,
   so it keeps running until the fresh latch clears at the end of the power-on sequence, and
   only then does the bias enter its first sleep with vbp loaded by the normal sequence. The
   array conducts during that load (vbc landed, R4.7), so the decoder steers every segment to
   dump while pd is high, and out stays at zero. The driver latches are open in power-down,
   because the clock gate holds dclk low, so the steering needs no change in the drivers. On the
   bias alone (poweron bench, ``signoff sim`` at the four corners, schematic, with the repair in
   the next note) the error 200 ns after pd falls, 10 µs after a 1 µs ramp, is 0.26 LSB at tt,
   0.17 at ss_cold, 0.08 at ss_hot and 0.10 at ff_hot, and the output is within 0.5 LSB after
   79, 61, 106 and 77 ns. iref has to be
   present during the load. On the whole macro, pd high through the 1 µs ramp and released at
   2 µs, the error 1 µs later is 0.112 LSB at tt, 0.130 at ss_cold, 0.108 at ss_hot and 0.067
   at ff_hot (startup_late bench, ``signoff sim``, schematic with the extracted array, commits
   9ef091f and 8823e88), against 0.49 LSB at ss_hot before. The wake-up at ss_hot went from
   106.9 ns (CI run of 000e0e2) to 111.5 ns (wakeup bench, ``signoff sim`` on 8823e88) and
   118.7 ns (CI run of 9ad7e35). The switches now move from dump to out at wake-up, while vbc
   lands. Where the rest of the change comes from was not looked for.

   With the slope detector the load lasts 60 to 145 µs after a fast ramp, so the poweron bench
   now releases pd 200 µs after the ramp, where the load has ended at every corner, and reads
   0.072 to 0.27 LSB 200 ns after pd falls (CI run of 8f6a88a, bias alone). The whole
   macro's case of pd released 10 µs after the ramp now falls inside the load, where vbp is on
   the live diode, so the startup_late bench clocks code 255 in at 40 MHz from pd's fall (a
   code clocked while pd is high is dropped) and its new first_wake row reads the wake-up
   time: 37.9 to 49.6 ns over the four corners, and 0.003 to 0.108 LSB 1 µs later (CI run of
   8f6a88a).

Power-on load ended with the bypass closed
   The crossings run of commit 8823e88 read 0.513 LSB at ff −40 °C 1.98 V with high resistors
   for the first wake after a power-on with pd high (poweron bench, ``make crossings``), and the
   output was right only at the join, 1.9 µs after pd fell. The fresh latch cleared when the
   wide switch opened, so halt rose at once and the wide, narrow and iso switches opened
   together, and the charge of the two bypass switches stayed on vbp. A normal sleep entry
   opens only iso, because the bypass has been released 300 ns apart after the join. The fresh
   latch is now cleared when the narrow switch opens, and the wide switch opens on run3 during
   the power-on sequence as it does after every join. The same case reads 0.091 LSB, and the
   four sign-off corners 0.08 to 0.26 LSB (poweron bench).

First sleep entered through a closing bypass switch
   With pd high through power-on, the end of the load cleared the fresh latch, which opened the
   narrow bypass switch and, through stale, raised halt. At ss_hot halt crossed vdd/2 3.2 ns before
   the narrow gate did, so the vbpd pull-up that halt turns on reached the held vbp through the
   closing switch, and the bias entered its first sleep with vbp 0.2 mV high. The first wake read
   0.507 LSB low 200 ns after pd fell, stayed about 0.5 LSB low until the join, and was within
   0.5 LSB for good only 2050 ns after pd fell. tt, ss_cold and ff_hot read 104.7, 42.4 and
   105.9 ns (first_sleep bench, ``signoff sim`` at the four corners on the wake controller of
   065c7f4, schematic with the extracted array, chgtol 1e-16 and the breakpoint pulse below from
   2 µs). No whole-core bench had entered the first sleep from the end of the load: startup_late
   releases pd inside the load, and the poweron bench runs the bias alone and reads only 200 ns
   after pd falls.

   The narrow gate now follows run4 during the load as it does after every join (narrow = run4 and
   (fresh or join)), and the fresh latch clears only once an inverter on the narrow gate, which
   trips near 0.6 V, sees it down. halt now starts to rise 1.2 to 3.2 ns after the narrow gate is
   below 0.3 V. The first wake is within 0.5 LSB after 79.7 ns at tt, 40.6 ns at ss_cold, 48.1 ns
   at ss_hot and 90.4 ns at ff_hot, 0.034 LSB off at ss_hot 200 ns after pd falls, and at most
   0.18 LSB off at the join (same deck and settings). With the committed deck (chgtol 1e-15) the CI
   run of 36f98fa reads 79.5, 40.5, 48.1 and 90.2 ns. The other benches that pass through the wake
   controller's sequences read as before at the corner each was run at: wakeup at tt and ss_hot
   (82.3 and 111.8 ns, bypass step 0.061 and 0.071 LSB), startup_late at ss_hot (0.108 LSB, first
   wake 49.6 ns), poweron at tt, burst_hold at ss_hot and bias_hold at ff_hot (``signoff sim``).

Solver steps over the end of the power-on load
   At reltol 1e-4 the error control let one step of 60 to 220 ns pass over the whole end of the
   power-on load at tt and ff_hot, even with chgtol 1e-16 or trtol 1, and with a maximum step of
   1 µs the release timers ran about 1 µs early (bias and wake controller with a lumped load,
   scratch decks at tt and ss_hot, the pulse grid below at the four corners, each against a 10 ns
   maximum step). Steps of 200 ns or less resolve it, and so does a default maximum step with a
   pulse source whose corners come every 400 ns, which keeps each step below 160 ns and lets the
   tail after it take 5 µs steps. With the default chgtol of 10 fC one step still passed over the
   race on that grid; 1e-15 and 1e-16 agree within 0.01 LSB on the whole macro at tt and ss_hot
   (0.509 and 0.507 LSB at 200 ns on the old wake controller at ss_hot). The first_sleep deck
   therefore holds the step with such a pulse from 40 µs to past the join, runs at chgtol 1e-15,
   and its measurement fails a record whose step across the fall of the fresh latch is longer than
   1 ns. A run takes 8 to 9 minutes with four running at once. The poweron bench's pd-high copy
   still runs with a 1 µs maximum step, at which a scratch copy of it stepped 220 ns at once over
   the end of the load at tt, so its poweron_wake figure does not resolve the race.

Slow supply ramps
   A supply ramp of 100 µs left out at zero well after the ramp (poweron bench, bias alone,
   255 LSB at tt 1 µs after the ramp, 247 to 255 LSB at the four corners). The RC supply-ready
   node followed a slow ramp, so notready was never asserted, the fresh latch came up in either
   state, and the power-on sequence ran while vdd was still well below 1 V. The bypass opened
   before the chain could carry current, vbp was left about 0.5 V below vdd, xmvrep was off,
   and the bias held no current until the 5.3 MΩ filter pulled vbp down over several hundred
   microseconds. Three level detectors were tried on a scratch deck (supply ramped 0 to 1.98 V
   over 2 ms and back, the four corners, not committed):

   1. A pfet and an nfet diode in series, 40 µm long each, mirrored into a node pulled up by a
      long pfet with its gate at vss and a second one that adds hysteresis. The rising trip
      was 1.51 V at tt, 1.72 V at ss_cold, 1.21 V at ss_hot and 1.14 V at ff_hot, at 0.5 to
      0.6 µA. A stack of one pfet and two nfet diodes never tripped below 1.98 V at tt.
   2. A pull-up of four 20 µm channels in series and a 20 µm nfet diode: 1.43, 1.66, 1.12 and
      1.03 V at 0.27 to 0.37 µA. Shorter nfet diodes (4 to 10 µm) brought ss_cold to 1.58 to
      1.61 V but took the hot corners' trip below 0.3 V, where the logic does not work.
   3. A pfet diode fed by long nfets with their gates at vdd, mirrored against a long nfet
      pull-down: 1.48, 1.66, 1.19 and 1.23 V at 1.1 to 1.9 µA. With the hysteresis device in
      the pull-down, the detector came up ready and stayed so.

   A fourth attempt left the RC detector in place and held the join timer until the chain
   carried iref: one nref finger into 0.7 MΩ of res_high_po, about 0.8 V at 1.1 µA, sensed by
   an inverter, in a scratch copy of the bias and wake controller. The 100 µs ramp still read
   255 LSB at tt (poweron bench): nref carries iref from about 1.1 V, but the vbc branch, where
   the bias locks, comes up later. At every wake-up the sense also fired on the dip that nref
   takes when the pin is joined, and the join moved from 1516 to 1629 ns at tt (bias_hold). It
   was not kept.

   A fourth attempt left the RC detector in place and held the join timer until the chain
   carried iref: one nref finger into 0.7 MΩ of res_high_po, about 0.8 V at 1.1 µA, sensed by
   an inverter, in a scratch copy of the bias and wake controller. The 100 µs ramp still read
   255 LSB at tt (poweron bench): nref carries iref from about 1.1 V, but the vbc branch, where
   the bias locks, comes up later. At every wake-up the sense also fired on the dip that nref
   takes when the pin is joined, and the join moved from 1516 to 1629 ns at tt (bias_hold). It
   was not kept.

   The fifth attempt is built, and it splits the two jobs. A level detector only has to set
   the fresh latch while the supply is too low for the logic, so it need not track the chain.
   It compares one pfet threshold with a resistor: two 10 µm pfets with their gates at vss
   pull level up against 3.5 MΩ of res_high_po, and two more, switched on once ready, give
   the hysteresis. It is ready above 1.15 to 1.43 V and not ready again below 1.02 to 1.31 V
   over tt, ss_cold, ss_hot, ff_hot and ff at −40 °C, and it draws about 0.55 µA at 1.98 V
   (scratch deck of the wake cell's detector lines, 2 ms ramp up and down). A slope detector
   then keeps vbp on the bypass until the supply has stopped rising. A 1.35 pF MIM capacitor
   from vdd holds the slope node high against a sink of a few nanoamperes, mirrored from a long
   pfet into an nfet diode, while vdd rises faster than about 8 V/ms, and settled follows
   60 to 145 µs after the supply stops. While the latch is fresh, join waits for settled, so
   the release timers do not start and the bypass stays closed with the chain live. The
   output is right during that time, because vbp sits on the live diode. On the bias alone
   (poweron bench, CI run of 8f6a88a, schematics) the error 1 µs after the ramp is 0.002 to
   0.068 LSB for a 1 µs ramp and 0.003 to 0.11 LSB for a 100 µs ramp, and on the whole macro
   (startup bench, same run, schematic with the extracted array) 0.013 to 0.24 LSB and 0.003
   to 0.11 LSB. A 100 µs ramp is held 45 to 133 µs past its end (scratch deck of the detector
   lines, five corners).

   A 10 ms ramp is slower than the slope detector can see, so vbp is released while vdd still
   rises, and the filter lags the diode's V_SG by the line sensitivity times the supply that
   moves in one filter time constant. It reads 0.84 LSB at ss_cold, 0.33 at tt, 0.32 at
   ss_hot and 0.22 at ff_hot (poweron bench, CI run of 8f6a88a), the same as before the
   detector, and 0.689 LSB at ss_cold and 0.21 to 0.31 LSB elsewhere on the whole macro
   (startup bench, same run). The startup and poweron_ramp rows stay open until the line row
   is met. Seeing a 10 ms ramp would take a
   sink near 1 pA against the same capacitor, which junction leakage at 125 °C swamps.

   The power-on load now lasts until the supply has settled, so pd is ignored for 60 to
   145 µs after a fast ramp. The powerdown bench opens its windows 200 µs after the ramp,
   and the poweron bench releases pd 200 µs after the ramp for the first wake after a load.
   A pd pulse during the load was run once on the whole macro (scratch copy of the
   startup_late deck at tt, first build of the detectors, pd low through the ramp, high from
   20 to 21 µs and from 70 to 90 µs). During the first pulse every segment was steered to dump
   and out was back within 0.005 LSB 200 ns after pd fell. The second pulse spanned the end
   of the load at 78 µs: the bias entered its first sleep with the load done, and the wake at
   90 µs read 0.104 LSB 200 ns after pd fell.

Detector numerics
   The first build of the detectors used 20 µm channels. At ff_hot the poweron bench took
   19 minutes instead of 2, with 20,000 time points while the 10 ms copy's supply was a few
   millivolts. Each detector alone ran quickly, so the cause was the 20 µm bin near zero bias
   at 125 °C, and every long device in the detectors is now a stack of 10 µm channels. A
   res_xhigh_po resistor in the level detector jumped to −18,500 V in one scratch run at
   ff_hot, where its voltage-coefficient term turns the resistance negative, and the level
   detector now uses the linear res_high_po.

Join gate drew current while awake
   The pull-up of join_n had its second pfet on run2 instead of done2, so once the join timer
   ran out both that pfet and the nfet stack conducted, and join_n sat at 80 mV. The wake
   controller drew 46 µA from vdd while awake (wake cell alone at tt, scratch deck). The pfet's
   gate is now done2.

Supply sensitivity (open)
   The line bench sweeps vdd from 1.62 to 1.98 V on the bias awake with a lumped 255-unit load.
   The full scale moves 21.2 LSB/V at tt, 27.1 at ss_cold and 16.7 at ff_hot (signoff sim).
   With an ideal 10 µA source in place of the bench's reference sink the figure at tt is
   12.2 LSB/V, so about 9 LSB/V comes from the sink's own output conductance: the iref pin sits
   one V_SG below vdd and moves with it, 0.42 to 0.78 V at tt. Of the rest, device currents
   from the same .dc sweep give 1.50% over the 0.36 V for the vbp diode's sink mirror
   (xmdsink against xmsink), whose drain vbpd follows vdd while the diode's does not, 0.18% for
   the reference mirror and 0.05% for the array against the vbp diode. Cascoding xmdsink does
   not fit: vbpd is 0.25 to 0.38 V at 1.62 V, and the headroom row already reads 50.2 mV of
   margin at ss_cold. Holding the iref pin at a fixed voltage would need an nfet cascode under
   nref, and at ss_cold the pin is 0.3 V at 1.62 V. A loop that holds the sink diode's drain at
   vbpd, and a stated output resistance for the chip's reference sink, are the two repairs
   left.

   Two scratch bounds were run on the line deck at tt (not committed). With the sink mirror's
   nfets twice as long and twice as wide (L 10 µm), the figure fell only from 21.2 to
   19.3 LSB/V, and the gate area that the chain restarts through grew fourfold. With an nfet
   cascode under nref whose gate was held by an ideal 0.9 V source, so that the pin stays near
   0.2 V, the figure was 12.6 LSB/V: the sink's share is gone, but the macro's own 12 LSB/V is
   left, and the full scale fell by 1.8% because the bench's sink then runs at a lower V_DS.
   Neither reaches 2 LSB/V.

   The third attempt built both repairs in a scratch copy of the bias (not committed). An
   amplifier with a pfet input pair, two 2.2 µA tails from nref and a 0.5 pF Miller capacitor
   drives ng so that xmsink's drain, now fed by xmmir, equals vbpd. Its loop crosses at 1.2 to
   1.5 MHz with 68 to 77° of phase margin at both ends of the supply at the three corners.
   The reference switch became a wide nfet cascode whose gate comes from a replica diode fed
   by one nref finger, which holds the iref pin near 0.2 V, with a follower that lifts that
   gate while ng is low so that the no-current state cannot hold. The line figure fell to
   0.72 LSB/V at ss_cold, 0.79 at tt and 1.52 at ff_hot (line bench, ``signoff sim``). The
   amplifier alone gave 12.1, 9.5 and 7.5 LSB/V. The repair costs too much elsewhere. With the
   full scale now flat in vdd it is 2% higher at ss_cold and 1.62 V, and the cascode's
   headroom margin falls to 42.5 mV against 50 mV (headroom bench at ss_cold). The pin at
   0.2 V is below the 0.3 V of compliance that the datasheet asks of the chip's reference
   sink. The bias draws 5.6 µA more, and at tt the sink line settles 250 ns after nref
   (bias_hold bench). Neither the whole macro nor the power-on benches were run on it. Moving
   about 10 mV of the vbc replica's drop from the unit source, which has 149 mV of margin, to
   the cascode would be the next step, with the pin's compliance stated anew. The line row
   stays open.

Mux stress from the operating point
   In the CI run of 9ad7e35 the mux_stress deck's operating point came out at code 255 (out at
   0.745 V at ff_hot), where it had been at code 0. The first falling clock edge, at 25 ns and
   before the reset, then dropped out from full scale to 0 with the mux off, and boosta went
   to −0.136 V, 2.116 V across xoffa_c against 1.98 V. The same fall happens in use whenever the
   code drops from 255 to 0 with tm low, so the deck keeps it, and the row stays open with
   the new figure.

Bench jobs and memory
   ``make typical`` and ``make crossings`` start as many runs as there are cores, and a
   whole-macro deck takes about 1.6 GB. JOBS now defaults to the smaller of the core count and
   the available memory over 1.6 GB, read from /proc/meminfo when make starts.

Noise
-----

Reference chain noise above the filter pole (attempt 1)
   The first noise run gave 342 µV at 27 C and 336 µV at 125 C (noise bench, tt, schematic)
   against 200 µV. The per-device list showed the reference chain on top: the bias's sink-gate
   diode 263 µV, each device of the bench's reference mirror 97 µV, the vbp sink 72 µV and the
   reference pfets about 60 µV each, nearly all flicker noise between 1 kHz and the 42 kHz pole
   of the 125 kΩ vbp filter. The load resistor gave 55 µV, which shows that the kit's poly
   resistors are noisy in .noise. The filter is now 5.3 MΩ of res_high_po (W 0.35 µm,
   L 5700 µm), so its pole with about 30 pF is near 1 kHz. The noise fell to 163 µV at 27 C
   and 175 µV at 125 C (noise bench, tt, schematic), and the row is met.

Leakage offset across the filter (attempt 2)
   With the 5.3 MΩ filter the wake-up at ss_hot failed. The output settled by 400 ns, but to a
   value 0.7 LSB above its final one, and crept back over about 300 µs (wakeup bench, ss_hot).
   An operating point at ss_hot showed vbp 285 µV above vbpd, from about 50 pA of net junction
   leakage at the vbp side of the bypass switches, mostly sidewall. Each bypass switch now has
   two fingers with vbp on the shared middle diffusion. The offset fell to 4.3 µV, and wake-up
   is 170 ns at ss_hot and 127 ns at ff_hot with a drift below 1e-5 LSB.

Array layout
------------

The array is drawn by ``layout/pemwake_array.py`` (gdstk), which writes
``build/pemwake_array.gds`` (``make layout``), and ``layout/render_png.py`` renders
``doc/pemwake_array.png`` from it under KLayout's Python. The unit cell holds the source
(W 3 µm, L 2.6 µm) above the cascode (W 4 µm, L 0.25 µm) on one stepped diffusion, with both gate
contacts on the left, a contact on the middle node, the source contacts and an n-well tap at the
top. It is 5.2 µm by 4.4 µm, drawn once and placed 324 times by reference in an 18 × 18 grid.
Small tie cells, also placed by reference, personalise it: active cells get the gate contacts
to the row lines and a via stack from the drain to their segment line, and dummies get li
straps that tie gates, middle node and drain to the source. The macro is 99.1 µm by 93.1 µm
(9,226 µm²).

The inner 16 × 16 cells hold the 255 active cells and one dummy, inside a ring of 68 dummies.
Each quadrant holds four cells of every thermometer segment, two of b3 and one of b2, mirrored
about both axes, so every segment but b0 has its centroid at the centre. The four centre cells
are b1 on one diagonal, b0 and the inner dummy on the other. Inside a quadrant each thermometer
segment takes a column of four cells, so each segment line runs down two mirrored columns.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - li
     - contacts, dummy ties, labels of the probed middle nodes
   * - met1
     - vbc, vbp and vdd lines along each row
   * - met2
     - vdd plate over each row's gate lines and source gates, vbp, vbc and vdd spines on the left,
       vdd strap on the right
   * - met3
     - drain landing pads, and the channel below the array that joins each segment's two columns
   * - met4
     - the 37 vertical segment lines and the 19 segment ports at the bottom edge

Results of ``signoff run signoff/pemwake_array.toml`` (16.5 s), extracted layout:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Magic full DRC and the kit's KLayout deck
     - no violation
   * - netgen LVS
     - 510 devices and 22 ports match (the 138 dummy devices are dropped as shorted)
   * - segment capacitance at code 255, tt
     - 928.2 fF, limit 1061.0 fF
   * - same, ss_hot
     - 983.2 fF, limit 1133.7 fF
   * - same, ff_hot
     - 946.4 fF, limit 1115.7 fF
   * - layout fault (met5 vdd plate over the array)
     - caught, 1145.8 fF at tt

The limits are the schematic's device capacitance plus the 300 fF wiring budget. The schematic
figures are 761.05 fF at tt, 833.74 fF at ss_hot and 815.79 fF at ff_hot, from
``signoff sim signoff/pemwake_array.toml array_cap --corner CORNER --schematic``, the bench
with bench-fed replicas of the bias branches in place of pemwake_bias and the tied segment nodes
held at full scale by a res_high_po equal to RL. The layout adds 167 fF at tt, 149 fF at ss_hot
and 131 fF at ff_hot. Summed from the coupling capacitors of the extracted netlist, the segment
lines carry 201 fF to static nets in all (vdd, vbp, vbc, substrate and middle nodes), 10.6 to
16.8 fF a thermometer segment and 1.6 to 4.5 fF a binary one. Of this, vbp takes 3.8 fF and vbc
20 fF. The bench reads less than this sum. The middle nodes (19 fF of it) are not held at a
fixed voltage, and the extracted drain junctions are about 2% smaller than the schematic's (ad
1.14 µm² against 1.16 µm²).

With the extracted array in place of the schematic, rows 1 and 2 of the specification are met at
every corner (``signoff sim signoff/pemwake.toml step --corner CORNER -j 2`` and the same for
wakeup, one run each):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling
     - Wake-up
   * - tt
     - 11.16 ns
     - 148.8 ns
   * - ss_cold
     - 13.58 ns
     - 133.5 ns
   * - ss_hot
     - 20.03 ns
     - 179.4 ns
   * - ff_hot
     - 11.62 ns
     - 148.5 ns

Wake-up at ss_hot is 3 ns slower than on the schematic (176.3 ns) because the extraction adds
about 0.6 pF of shield and line capacitance to vbp. The headroom bench reads the middle nodes
of cells t0_0, t14_15 and b0_0, which carry labels in the layout, and takes V_DSAT from
schematic units in the bench held at those cells' own terminal voltages, because the extraction
renumbers the devices. It gives the same margins as the schematic probes (131.9 mV at tt, 70.9
mV at ss_cold).

Well drawn only in the top cell
   Magic reads each GDS cell on its own, so the unit cell's diffusion and tap were read outside
   the n-well and became p-taps, which gave 24,661 DRC errors. The n-well is now drawn in the
   unit cell as well as over the whole macro.

Middle diffusion too short for both rules
   With 0.28 µm between the gates, the cascode's 4 µm diffusion could not reach 0.25 µm past its
   gate (poly.7) and still stop 0.075 µm short of the 3 µm source gate. The gap is 0.33 µm. The
   gate contacts also had to move to 0.235 µm from the diffusion (licon.9 with psdm.5a).

Full-width drain contacts
   The first cell contacted the whole 4 µm drain with an li strip, which coupled to the middle
   node's strip and to the row's vbc line. The segment lines carried 259 fF to static nets in
   all, up to 23 fF a thermometer segment (``signoff run signoff/pemwake_array.toml --only
   drc,lvs,pex``, capacitors summed from the extracted netlist). The drain is now contacted only
   under its own segment line, which gave 180 fF.

Segment lines over the source gates
   With the met2 shield covering only the gate lines, the segment lines crossed the unshielded
   part of every source gate and carried 19 fF to vbp in all. By hand, with about 35 pF on vbp,
   a step of every segment node by 0.4 V (code 0 to 128) would move vbp by about 0.2 mV, which
   decays only with the vbp filter.
   The met2 plate now covers the whole source gate up to the vdd line, which lowered the
   coupling to vbp to 3.8 fF and raised the total to static nets to 201 fF.

Choice of the layout fault
   One segment line drawn four times wider, or run over a vbp line, adds a few femtofarads,
   far inside the 131 to 169 fF margin of the capacitance row, so neither can be caught. The
   planted fault instead draws a met5 vdd plate over the whole array, which adds 218 fF at tt.

Simulation time
---------------

Transient steps pinned at the print step
   ngspice limits the step to the print step when no maximum is given, so a 60 ns stretch of
   the step bench took 3,000 points and 34 s. Every transient deck now gives its own maximum
   step (1 ns, or 1 µs in the long quiet tails of the wakeup and startup benches), which cut the
   same stretch to 213 points and 2.6 s.

Runs over the 10 minute cap
   The CI run of commit 000e0e2 took 72 minutes on 8 cores, against 45 minutes for the run of
   f3e39a1, and three decks ran longer than 10 minutes in it: testmode at ff_hot (949 s),
   startup_late at ss_cold (726 s) and the longest linearity sample (649 s). The whole-core
   decks are the ones of the earlier run, and the benches added since then take about 13
   CPU-minutes in all, most of it the timer. The cause of the rest was not looked for.

Static sweeps with the logic in the loop
   A .dc sweep of the core over its codes needed about 350 Newton iterations a point, with
   gmin stepping at nearly every code, because every code change flips latches and buffer
   chains. The linearity bench therefore steps the codes in a transient with the driver latches
   transparent, each code held 20 ns and read 0.5 ns before the next. The default tolerance
   (reltol 1e-3) reads the same codes to within 0.004 LSB of reltol 1e-4 and takes half the
   time, so only the settling benches (step, wakeup, startup) tighten it.

Kit model expansion
   Each run spends 35 to 55 s expanding the kit's device subcircuits before it simulates. This
   is fixed per run, so short benches are bounded by it.

Logic and drivers
-----------------

Port order scrambled by the SystemVerilog frontend
   With read_slang the hierarchy was flattened, or, with --keep-hierarchy, modules were renamed
   and their ports reordered, which would silently scramble the SPICE port order. Synthesis uses
   Yosys's own read_verilog -sv, which keeps the declared order.

Undriven nets reported by check
   Yosys did not know the pin directions of the kit cells. The Liberty file is now read with
   read_liberty -lib before the design.

Port-to-port wires
   dclk = clk and b = q[3:0] are plain wires, which a SPICE subcircuit cannot express. They are
   buffered by insbuf (one clkbuf_8 and buf_2 cells), and the netlist writer rejects any
   remaining alias.

Clock mux buffer
   With the test sequencer, dclk is the output of a mux2 cell that selects clk or tck, and Yosys
   left that cell driving the nine flops and the dclk port alone. The kit's Liberty marks no
   clock pins for clkbufmap, so the synthesis script sets the mark on the flops' CLK pins, and
   clkbufmap then puts one clkbuf_8 after the mux. The mux and buffer are now in the clock path
   of both the flops and the driver latches, and the hold margin rose from 270 ps to 498 ps at
   ff_hot (1029 ps at ss_cold) while full-scale settling went from 23.0 ns to 23.3 ns at ss_hot
   (hold and step benches, schematic, after commit 22f16f2).

Hold margin too small
   The register and decoder path reached the driver latches only about 70 ps (tt) or 33 ps
   (ff_hot) after dclk rose. Each driver now has a long-channel (L 0.5 µm) input pair, which
   adds 250 to 390 ps of data delay and nothing to the dclk-to-switch path. The hold margin is
   335 ps at tt, 253 ps at ff_hot and 523 ps at ss_cold (hold bench, schematic, with the
   L 0.15 µm driver).

Driver leakage in power-down
   The first power-down run gave 8.3 µA at ff_hot (powerdown bench, schematic) against 5 µA. A
   run with the logic and the drivers on supplies of their own showed 7.4 µA in the 19 drivers,
   0.04 µA in the logic and 0.31 µA in everything else. One driver leaks 390 nA at ff_hot with
   its minimum-length (0.15 µm) devices, 22 nA at 0.18 µm and 1 nA at 0.25 µm. Every driver
   device is now at least 0.18 µm long.

Mux clock leakage
   The ring oscillator and phase generator at L 0.15 µm leaked 0.67 µA at ff_hot with tm low.
   At L 0.5 µm this is 0.47 nA.

Hold bench run time
   The first hold bench took 12 minutes a corner. Shorter clock periods, a coarser step and a
   search whose first step is the real path brought it to 2.5 to 4 minutes. ngspice stopped
   with a time step too small where a source breakpoint fell exactly between two output points,
   so the search range is offset from round values.

Mux clock overshoot
   The ring oscillator (L 7 µm inverters) and the non-overlap delay pairs (L 2 µm inverters)
   kicked their own outputs outside vss..vdd on every edge, because the gate charge of a long
   device is large against its small load. The delay pair outputs reached -0.37 V and 2.03 V
   and the ring nodes -0.28 V and 1.98 V, so the clock devices saw up to 2.17 V at tt (mux_stress
   bench, tt, schematic, before the change). Each ring stage now drives a res_high_po of about
   300 kΩ into a 150 fF MIM capacitor, and each phase reaches the other phase's NOR through
   about 16 kΩ and 100 fF, so every gate input ramps over nanoseconds. The ring runs at
   4.0 MHz at tt and 2.3 MHz at ss_cold, and the non-overlap gap was about 9 ns at tt (the delay
   resistor is now about 36 kΩ, see the test mode notes). The next
   largest kick came from the fast edge of the tm pin, which raised the NAND outputs and tmb up
   to 0.15 V past vdd, so every gate now reads tm through an RC of a few nanoseconds.

Open: mux device voltage at ff_hot
   The largest voltage across any two terminals of any mux device is 1.891 V at tt, 1.725 V at
   ss_cold and 1.712 V at ss_hot, and 2.041 V at ff_hot against 1.98 V (mux_stress bench,
   schematic). The boosted devices stay at 1.891 V at tt and 2.006 V at ff_hot, so the large
   fall of out that the cross-coupled pump could not follow is no longer the limit. At ff_hot the
   supply is itself 1.98 V, so the row leaves no room for any node that leaves vss..vdd. The
   plate drivers still kick the plates 30 to 60 mV past a rail through their own gate charge
   (2.041 V across xplateb_p), the boost nodes dip 20 to 90 mV below out in the first pump cycle
   after tm rises (2.006 V across xoffb_c), and out itself dips 18 mV below vss when the array
   steps, which puts 2.0 V across the drain and well of xpassp. Three attempts were made, each
   checked in a short deck of the mux alone (out stepped to full scale and back through 1.4 kΩ,
   tm through a kit buffer), which was not committed:

   ==================================================================  ========  ========
   Attempt (short deck, schematic)                                     tt        ff_hot
   ==================================================================  ========  ========
   RC ring and RC non-overlap delay                                    1.955 V   not run
   tm read through an RC, wide tmb pulldown                            1.891 V   not run
   NOR series pfets swapped (reverted, their middle node rose 0.17 V)  1.968 V   2.112 V
   Larger delay capacitor (kept)                                       1.891 V   2.044 V
   ==================================================================  ========  ========

   An RC between the phase NANDs and the plate drivers would lower the plate kick, but every
   gate output that drives a gate directly kicks in the same way, and out and the pfet well at
   vdd set a floor near 2.0 V at ff_hot. In use the tester steps one LSB at a time.
   The ff -40 C 1.98 V crossing gives 2.043 V in the same way (doc/crossings.rst).

   With the plate RC and the compensation capacitors (see the test mode notes) the figure is
   1.904 V at tt, 1.743 V at ss_cold, 1.674 V at ss_hot and 2.033 V at ff_hot. At ff_hot the
   plate inverter now drives 100 kΩ, and its own gate charge kicks its output 53 mV past vdd
   (2.033 V across xplatea_n). At tt the largest is the compensation node, which out's edges
   push 0.1 V past vdd through its capacitor (1.904 V across xcompa_r).

Mux stress bench leaves out at code 0
   In the mux_stress bench the code is stepped on clk with tm high, but in test mode the
   sequencer takes its clock from tck, so the array never leaves code 0 (out at most 0.019 V at
   ff_hot and 0.29 V at tt). The figures above therefore do not cover the 0 to 255 step and the
   fall back. With tck pulsed once at 1.0125 µs to load
   code 255 and rst_n pulsed low at 3.025 µs to return to 0 (a copy of the bench in a scratch
   folder, not committed), out reaches 0.746 V at ff_hot and the figure is 2.037 V across the
   compensation node and vss (xcompa_r), against 2.033 V in the bench as committed. The first
   pump gives 2.037 V in the same copy (across plateb and vdd of xplateb_p). On the mux
   alone with a 1 ns step of 0.72 V at out (short deck, not committed), the plates, which now
   sit behind 100 kΩ, are pushed to -0.31 V and the compensation nodes to 0.12 V past vdd,
   against -0.06 V on the plates of the first pump. A grounded MIM capacitor on each plate and
   compensation node with a smaller resistor kept every node within 25 mV of the rails on that
   deck, but the compensation no longer matched (pad dip 0.27 LSB at ff_hot), and it was not
   pursued.

   The bench now steps out in that way. rst_n is also pulsed low before tm rises, so the
   sequencer's load flag starts cleared and the first tck edge loads 255 whatever the flops
   powered up to, and the measurement fails when out does not reach 0.6 V and return below
   0.05 V. Out reaches 0.746 V at ff_hot and 0.803 V at tt, and the figure is 2.037 V at ff_hot
   and 1.904 V at tt (mux_stress bench, ff_hot and tt, schematic with the extracted array,
   after the merge of the plate RC).

Mux dwell ripple
   With the first pump, out rippled 21.6 mV peak to peak (6.9 LSB) at tt after the 100 µs pause,
   because the divider capacitors take charge from out while both boost nodes are low during the
   non-overlap gap, and the pad rippled 1.05 LSB. The compensation capacitors now return that
   charge (see the test mode notes), and at ss_hot out ripples 0.61 LSB and the pad 0.21 LSB,
   at ff_hot 1.07 LSB and 0.30 LSB. The tester reads the mean of pad, so the ripple is printed
   apart from the error.

Test mux results
   Every figure comes from the schematic, from runs of ``signoff sim signoff/pemwake.toml BENCH
   --corner CORNER -j 1`` with no mismatch samples.

   ==============================  ========  ========  ========  ========  ========
   Figure                          tt        ss_cold   ss_hot    ff_hot    Limit
   ==============================  ========  ========  ========  ========  ========
   mux_stress.stress_v (V)         1.904     1.743     1.674     2.033     ≤ 1.98
   mux_dwell.error_lsb (LSB)       0.0003    0.0005    0.0008    0.0036    ≤ 0.5
   mux_dwell.pad_ripple_lsb        0.20      0.23      0.21      0.30
   mux_dwell.out_ripple_lsb        0.63      0.47      0.61      1.07
   mux_ron.ron_max_ohm (Ω)         255       310       474       281       ≤ 1000
   mux_ron.idd_off_ua (µA)         0.00004   0.00003   0.00035   0.00056
   ==============================  ========  ========  ========  ========  ========

   These are the figures with the plate RC and the compensation capacitors. The mux_stress
   figures come from a copy of the bench that also saves plateda, platedb, compa and compb,
   because the measurement needs every net of every mux device. With the first pump
   they were 1.891, 1.725, 1.712 and 2.041 V for mux_stress, 0.0123, 0.0005, 0.0177 and
   0.0312 LSB for mux_dwell, and 240, 302, 434 and 264 Ω for mux_ron. The on-resistance rose by
   up to 40 Ω because the gate droops for longer while both plates are low. With the delay
   resistor back at 16 kΩ it is 457 Ω at ss_hot (mux_ron, a scratch copy, not kept).

   With the RC ring the macro's power-down current is 1.27 µA at ff_hot with the first bias,
   2.53 µA with the held-vbp bias, and 2.57 µA with the plate RC (powerdown bench, ff_hot,
   schematic), against 5 µA.

Sign-off run time
   The whole CI run on a clean clone of commit 57eda5e took 48 minutes on 8 cores (366
   CPU-minutes), past the 30 minute aim. The 20 linearity samples take 191 CPU-minutes of it,
   627 s for the longest, which is over the 10 minute mark that ``scripts/run_times.py`` flags.
   Each sample simulates the extracted array, whose 69 dummy cells keep 138 transistors, and the
   held-vbp bias, and runs about twice as long as on the schematic without them. The 40
   wakeup_mismatch samples take 53 CPU-minutes, and startup, startup_late, transfer, wakeup and
   mux_stress about 18 CPU-minutes each. A shorter linearity deck (fewer codes per run, with the
   rest from the model) is the way back to 30 minutes, and is not built.

   The CI run of 36f98fa took 111 minutes, against 66 for the run of 8f6a88a. The first_sleep
   bench added 31 CPU-minutes (492 s at most). Four decks ran past 10 minutes: startup at
   ss_cold (1,331 s), testmode at ff_hot (911 s), the longest linearity sample (896 s) and
   powerdown (886 s). The wakeup deck at tt, run by ``signoff sim`` two at a time after that
   run, took 12.5 minutes on both the old and the new wake controller, with 5,199 and 5,212 time
   points, so the new wake controller does not slow the decks, and the rest of the rise was not
   traced further.

   The CI run of ad010c6 (95 minutes, the same figures) ran six decks past 10 minutes, first_sleep
   among them at 759 s at ss_cold. About half of its time points fall in the first 2 µs of the
   ramp and in the first 200 ns after pd falls, where the tight chgtol steps finely (a run at
   tt with chgtol 1e-16). That deck is not shortened yet.

Residue left on vbp when the filter bypass opens
   With the first bias the start-up rows read 0.38 LSB at ss_cold against 0.5 LSB (startup and
   startup_late benches, ss_cold, schematic): the bypass switches left 155 µV on vbp as they
   opened, and it decayed only with the filter's 0.2 ms time constant. The bypass is now
   released in two steps, a W 2 µm switch first and a W 1 µm one about 300 ns later, and every
   switch on vbp is an nfet. The step left on out 20 µs after the narrow switch opens is
   0.047 LSB at tt, 0.047 LSB at ss_cold, 0.050 LSB at ss_hot and 0.095 LSB at ff_hot, against
   0.1 LSB, and start-up reads 0.013 LSB and start-up with a late pd 0.078 LSB at ss_cold
   (wakeup, startup and startup_late benches, schematic with the extracted array).

Full scale under mismatch
   With the first bias, full scale spread from 0.58 V to 1.04 V over the 20 linearity samples at
   tt, from W 2 µm, L 0.5 µm reference mirrors (attempt 1, schematic). The held vbp lets the
   reference chain be slow, so its mirrors are now W 5 µm, L 4.5 µm pfet fingers (202 µm² and
   405 µm²) and W 4 µm, L 5 µm nfet fingers (140 µm² and 920 µm²), and the bench's reference
   sink is 1920 µm² a side. Over 20 samples at tt full scale spans 0.787 V to 0.814 V, σ/mean
   0.91% against 1% (attempt 2, ``signoff sim signoff/pemwake.toml linearity --corner tt
   --samples 20``, schematic with the extracted array). The nfet pair at gm/ID 13 is the largest
   share by hand estimate, so it is where more area would go if the margin must grow.

Logic
-----

The logic is verified in Icarus and placed and routed by the stock OpenROAD flow. These notes
cover both.

Sequencer testbench
   ``benches/logic/pemwake_logic_tb.sv`` drives ``pemwake_logic`` into a behavioural DAC
   (``benches/logic/pemwake_dac.sv``) whose driver latches are transparent while dclk is low and
   whose out is the sum of the segment weights on the latched lines, in LSB. Any line that is
   not 0 or 1 makes out NaN, which fails every comparison. The weights are one draw at the unit
   σ of 1.7% with seed 1. Until ``model/pemwake_model.py`` is in the tree, ``benches/sequencer.py``
   draws them itself in the same format and says so on stderr. The testbench checks q after
   each rising edge and out after each falling edge, against the expected code and the sum of
   its weights. It covers both sides of every thermometer boundary on clk in both directions,
   the whole count in test mode from start code 200 through the wrap back to 200 with code
   changing under the count, rst_n asserted with tck low and with tck high, both mode changes
   with the clocks low, and a return to test mode without reset (the count goes on from q,
   because only rst_n clears the load flag). clk keeps running during test mode.

Reset test
   ``benches/logic/pemwake_reset_tb.sv`` holds clk and tck low, asserts and releases rst_n and
   then gives one edge of each clock, with one copy of the logic at tm low and one at tm high
   (code 0xA5 throughout). An output bit counts as unknown if it is X or Z at any of the three
   reads. ``benches/reset.py`` runs it on the RTL and on the synthesised netlist of
   ``make logic`` with the kit's Verilog cell models. The RTL alone can hide a flop left out of
   the reset, because an X condition takes the else branch of an ``if``, so the gate-level run
   is the one that binds. With q left out of the reset the two runs report 108 unknown bits
   (scratch copy, ``python3 benches/reset.py``).

Reset at time zero was never seen
   The first sequencer run failed its first three checks with q unknown: rst_n was declared low
   from time zero, and the flops reset on the falling edge of rst_n, which a variable that
   starts low never has. Both testbenches now start rst_n high and lower it at 5 ns with the
   clocks stopped (``python3 benches/sequencer.py``).

Port buffer on dclk
   In the first flow run the flow left a ``clkdlybuf4s15_1`` on the dclk port driving the
   0.15 pF of the 19 driver latches: 2.24 ns of slew against the 1.5 ns limit at the slow
   corner, and 0.15 pF against its 0.1 pF limit (``flow/sta.tcl`` on the first run's
   ``6_final.odb``). repair_design leaves it alone because the net carries a clock, and the
   clock tree builder sees no sink on the port. ``flow/post_cts.tcl`` now replaces that buffer
   with a ``clkbuf_8`` after the tree is built.

Outputs not timed against clk
   The first SDC gave the minimum output delay on clk without ``-add_delay``, so it replaced the
   maximum delay on clk's falling edge and the paths from the register to t, b and q went
   untimed. The reported setup slack was 16.00 ns. With ``-add_delay`` the worst setup path
   is q to t[1] against the falling edge of clk, at 7.87 ns.

Flow results
   ``python3 scripts/flow_logic.py`` runs the flow in ``build/flow`` in 80 s on two cores, then
   times ``6_final.odb`` with the flow's extracted SPEF in one OpenSTA session a corner:
   ss 100 C 1.60 V and ff -40 C 1.95 V, with 5% early and late derates on cells and nets. The
   clock mux passes one clock at a time, so clk (25 ns) and tck (500 ns) are logically
   exclusive groups. Inputs are budgeted against the clock at its pin with a minimum delay of
   zero, so the macro asks for no hold time outside. The flow meets that with 60 delay cells,
   half of its 121 cells. The hold race of the driver latches against dclk lies inside the
   macro and is the hold bench's, on transistors.

   ==========================  ==========  ========
   Figure                      Result      Limit
   ==========================  ==========  ========
   flow.route_violations       0           0
   flow.setup_slack_ns         7.8713      ≥ 0
   flow.hold_slack_ns          0.2373      ≥ 0
   sequencer.failures          0           0
   reset.unknown_outputs       0           0
   ==========================  ==========  ========

   The flow figures come from ``signoff sim signoff/pemwake.toml flow`` and the others from the
   sequencer and reset benches, each run the same way. The sequencer run made 758 checks,
   first on a stand-in draw of weights and then, after the merge, on the model's own weights
   (0 failures both times). The setup figure is the clk path to t[1] at the slow corner, the
   hold figure the path from tm to the load flag at the fast corner.

Model
-----

``model/pemwake_model.py`` is the DAC model. The output at a code is
out(code) = RL · Σ I_unit · (1 + ε_k) over the unit cells that the code turns on (code =
16 · msb + lsb turns on t0 to t(msb−1) and the binary segments of lsb), with each ε_k drawn from
a normal distribution of the unit σ. DNL and end-point INL are taken for 10,000 samples (fixed
seed), and the yields are the shares of samples within the specification's 0.5 LSB and 1.0 LSB.
The output pole is 1/(2π · RL · C_out). Each noise source k contributes
W_k · p_k · (π/2 − atan(f_L/p_k)) for its white density W_k at out, which is W_k times the
noise-equivalent bandwidth π/2 · p_k when p_k is far above f_L = 1 kHz, and
(F_k/2) · ln(1 + (p_k/f_L)²) for its flicker density F_k/f. The flicker term counts the band
from 1 kHz to infinite frequency through the source's pole, so it is bounded above by that pole
and errs high by what lies beyond the 1 GHz end of the transistor integral. Sources at out
(array, load, switches, mux, drivers and logic) see the output pole. Sources in the bias
generator and the bench's reference sink reach out through the filtered gate lines, so each
keeps its own pole. ``model/pemwake_model.py weights --sigma S --seed N --out FILE`` writes
the 19 segment weights of one sample in LSB (S is a fraction, 0.017 for 1.7%).

The command bench ``benches/model.py`` (bench ``model``) makes the inputs at the corner that
signoff gives it, from two ngspice runs of the core at mid-scale (code 128) with its fixture
loads. Both runs read ``$SIGNOFF_NETLIST``, which holds Magic's C-only extraction of
pemwake_array (the array's [[cell]] has a layout key) and the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Input
     - Run
   * - unit σ
     - operating point with the kit's mismatch switched on at seed 1, σ(I)/I of the 255 unit
       source currents of the extracted array
   * - RL and C_out
     - .ac of a unit current into out, resistance at 1 kHz and capacitance from the admittance
       at 10 MHz
   * - W_k, F_k, p_k
     - .noise from 1 kHz to 1 GHz with per-device contributions. W_k is the largest white
       density of device k, F_k its flicker density at 1 kHz times 1 kHz, and p_k of a gate-line
       source the highest frequency at which its white density is still half the largest
   * - transistor figure
     - the same .noise, its output density integrated directly from 1 kHz to 1 GHz

signoff runs a command bench without mismatch in the nominal run (``MC_MM_SWITCH=0`` in
``$SIGNOFF_HEADER`` and ``SIGNOFF_SEED`` empty). Only a run under ``--samples N`` gets
``MC_MM_SWITCH=1`` and seed N. The bench therefore writes its own copy of the header with
mismatch on for the operating point, and the rows need no samples key. Under ``--samples N``
the bench uses the sample's seed. Each run writes ``model_inputs.txt`` and ``model_budget.txt``
(each source's share by the model and by its own integrated density) into its run folder.

Results, each from one run of ``signoff sim signoff/pemwake.toml model --corner CORNER -j 2``
(tt alone, the other three together, and ``--at temp=125`` at tt). Transistor figures are the
schematic with the extracted array, all others come from the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - tt, 125 C
     - ss_cold
     - ss_hot
     - ff_hot
   * - unit σ (transistors, seed 1)
     - 1.736%
     - 1.478%
     - 2.012%
     - 1.480%
     - 1.468%
   * - DNL yield, limit 99.9% at tt
     - 100%
     - 100%
     - 99.99%
     - 100%
     - 100%
   * - INL yield
     - 100%
     - 100%
     - 100%
     - 100%
     - 100%
   * - median worst |DNL|
     - 0.171 LSB
     - 0.145 LSB
     - 0.198 LSB
     - 0.146 LSB
     - 0.145 LSB
   * - output pole
     - 87.7 MHz
     - 82.9 MHz
     - 71.7 MHz
     - 66.1 MHz
     - 107.2 MHz
   * - noise, model
     - 123.2 µV
     - 138.5 µV
     - 111.8 µV
     - 138.1 µV
     - 137.7 µV
   * - noise, transistors
     - 128.1 µV
     - 141.9 µV
     - 116.0 µV
     - 142.0 µV
     - 140.3 µV
   * - noise error, limit 15% at tt
     - 3.8%
     - 2.4%
     - 3.6%
     - 2.7%
     - 1.9%

The DNL yield falls to 99.9% at a unit σ of 2.34% (the model alone, bisection on σ), so the
1.74% at tt leaves about a third in hand. The noise budget at tt, grouped from the run's
``model_budget.txt``:

.. list-table::
   :header-rows: 1

   * - Sources
     - Model
     - Own integrated density
   * - array, 128 cells to out
     - 99.5 µV
     - 97.2 µV
   * - load RL
     - 56.5 µV
     - 55.3 µV
   * - vbc generator (xmcsink, xmvdiode, xmvrep)
     - 30.6 µV
     - 49.2 µV
   * - vbp filter resistor
     - 29.8 µV
     - 27.8 µV
   * - rest of the bias and the reference sink
     - 12.6 µV
     - 12.1 µV
   * - steering switches
     - 8.4 µV
     - 20.6 µV
   * - everything else
     - 6.0 µV
     - 11.9 µV

The model is low on two groups. The vbc generator's noise reaches out through the cascodes,
and that path gains with frequency between 1 kHz and the vbc line's pole of about 6 MHz, so its
flicker read at 1 kHz is too small. The switches' noise rises towards 300 MHz, above the output
pole. Both are small against the array and RL, which the model matches within 3%.

The half-size unit fault (``tests/faults/half_size_unit.patch``, unit source W 1.5 µm and
L 1.3 µm in the generator and in the layout script) gives a unit σ of 2.73% and a DNL yield of
98.9% at tt, so the model_dnl_yield row fails. The shorter channel also raises the unit current,
and full scale reads 1.036 V. This was run once on a patched scratch copy of the project, rebuilt
with the fault's build command (``signoff sim signoff/pemwake.toml model --corner tt``).

A model run took 36 s at tt and 59 s for the other three corners two at a time. Run by hand
with signoff's start-up file, the operating point deck takes about 11 s and the .ac and .noise
deck about 14 s.

Noise input without an AC value
   The first .noise run stopped with "Noise input source vvdd has no AC value" and "noise
   simulation(s) aborted", because the supply had no AC value so that it would not disturb the
   .ac. vdd now has ac 1, and the bench turns it off with alter for the .ac and back on, with the
   probe off, for the .noise.

Seed of the mismatch sample
   The first cut used seed 7, which gave a unit σ of 1.45% at tt. Seeds 1 to 6 and 8 gave 1.60%
   to 1.74% (the same operating point deck, run by hand in the scratch folder, not committed),
   so seed 7 sat low in the spread of one 255-unit estimate (about ±4.4% of σ). The bench now
   uses seed 1, the header's own default, which gives 1.74%, the highest of the eight.

Runs outside signoff are five times slower
   The same .noise deck took 65 to 74 s when ngspice was started by hand and 14 s under
   signoff. signoff starts ngspice with its own start-up file (``set ng_nomodcheck`` and
   ``ngbehavior=hsa`` among others) through ``SPICE_USERINIT_DIR``. A hand run must set that
   variable to the folder that signoff wrote (``build/signoff/pemwake.sim.model/spice``).

Model DNL against the transistors
   The model's worst |DNL| over 10,000 samples at a σ of 1.74% has a median of 0.17 LSB, and
   exceeds 0.40 LSB in 0.04% of them. The linearity bench's 20 transistor samples at tt ranged
   from 0.13 to 0.40 LSB in the CI run of e43a934, so the transistors show more DNL than unit
   mismatch alone explains. The cause was not looked for here. Candidates are the finite output
   resistance of the cells at different segment voltages and the reading time of the linearity
   bench. Until it is found the model's DNL yield is likely optimistic.

   The segment weights of the worst sample (sample 19 of that run) were then taken from its
   transfer. Every thermometer segment lies within 0.15 LSB of 16. The four binary segments
   together are 0.25 LSB short of 15 (b3 alone 0.14 LSB short), so every major carry of that sample shows +0.22 to +0.40 LSB,
   and the largest, 239 to 240, adds t14's +0.15 LSB. With σ 1.74% the spread of a 16-unit
   segment against the 15 binary units is about 0.095 LSB, so the sample is a 4σ event for the
   model. One sample cannot tell a tail from a missing term, and the median of the 20 samples'
   worst |DNL| agrees with the model (0.19 against 0.17 LSB).

Test mode
---------

The testmode bench runs the macro with its synthesised sequencer. rst_n clears the register,
clk loads code 255 with tm low, and tm rises at 100 ns with both clocks low. The pad is read at
code 255 just before the first rising edge of tck, 1.3 µs after tm. tck then runs at 2 MHz
through a kit buffer: the first rising edge loads 125 and the later ones count to 129 across the
127 to 128 carry. A second rst_n pulse in the low phase of tck clears the register (code 0 is
read on the pad), and the next span loads 251 and counts to 255. Every code is read on the pad
0.5 ns before the falling edge of tck that would move out past it. The LSB is the pad's own,
(pad at 255 - pad at 0) / 255, both from the second span and the second reset. The read times
come from the 'testmode' schedule in ``benches/stimuli.py``.

The datasheet must give 1.3 µs as the least time from the rise of tm to the first rising edge
of tck. At ss_cold the pump needs about 1.0 µs to lift the pass gate over out at full scale
(below), and the pad is within 0.1 LSB of its final value 1.09 µs after tm.

Results of ``signoff sim signoff/pemwake.toml testmode --corner CORNER -j 1 --samples 0``, one
run a corner, up to three at a time, schematic with the extracted array, maximum step 2 ns. The
run time is the wall time of the command. The ss_cold and ff_hot runs were repeated with two at
a time and gave the same figures in 330 s and 464 s:

==================================  ========  ========  ========  ========  ========
Figure                              tt        ss_cold   ss_hot    ff_hot    Limit
==================================  ========  ========  ========  ========  ========
testmode.step_error_lsb (LSB)       0.029     0.148     0.045     0.052     ≤ 0.5
testmode.first_read_error_lsb       0.036     0.0028    0.034     0.0007    ≤ 0.5
testmode.out_step_error_lsb         0.266     0.116     0.168     0.077
testmode.lsb_mv (mV)                3.146     3.348     3.757     2.922
run time (s)                        474       361       365       517
==================================  ========  ========  ========  ========  ========

Pump charge on the pad at ss_hot
   With the first pump the reads of codes 126 and 252 at ss_hot fell inside a dip of the pad,
   0.46 and 0.50 LSB low, and the step error was 0.552 LSB against 0.5 (testmode bench, ss_hot,
   schematic with the extracted array). Each half-cycle of the pump pulled out about 2.5 LSB low
   for a few nanoseconds and the pad about 0.5 LSB low for about 12 ns. The charge came from the
   divider capacitors. While both plates are low in the non-overlap gap, the boost node that has
   just fallen has taken about C_divide · lift from out, and the other one returns it only when
   its plate rises. The pad follows within a nanosecond, because the switch and the 1 pF at out
   form a much shorter time constant than the gap, so slower plate edges alone cannot remove the
   dip. On a short deck of the mux alone (out fed from an ideal level through a res_high_po equal
   to RL, the bench's 1 pF and 20 pF, the pad started 13 LSB below out, not committed) the dip
   was 0.53 LSB at ss_hot and 0.85 LSB at ff_hot.

   Each plate now reaches its pump capacitor through about 100 kΩ, a ramp of a few nanoseconds,
   and the NAND output that drives the plate inverter, the plate's complement, drives a
   4.55 µm MIM capacitor to out through about 115 kΩ. Every plate edge is then returned on out
   as it happens, and the gap no longer matters. The complement leads the plate by one inverter,
   so its resistor is longer. The capacitor was trimmed on the short deck over 3.4 to 5.0 µm:
   3.76 µm (the divider capacitor times lift/vdd) left a dip of 0.17 LSB at ff_hot, and 4.55 µm
   leaves at most 0.03 LSB below and 0.12 LSB above the mean at every corner. The non-overlap
   delay resistor went from about 16 kΩ to 36 kΩ so that the falling plate has nearly settled
   before the other one rises (on the short deck it is below a tenth of vdd 0.8 ns before the
   other crosses a tenth of vdd at tt, 1.6 ns at ss_hot and 8 ns at ss_cold).

   ====================================================  ========  ========  ========  ========
   Attempt (testmode bench, schematic with the array)    tt        ss_cold   ss_hot    ff_hot
   ====================================================  ========  ========  ========  ========
   1: plate RC and complement caps, ring at 180 kΩ       0.038     0.121     0.055     0.035
   2: the same with the ring back at 300 kΩ (kept)       0.029     0.148     0.045     0.052
   ====================================================  ========  ========  ========  ========

   The figures are step errors in LSB. The largest at ss_cold is the read of 251, the tail of
   the step from code 0, not the pump.

Pad not yet connected at the first read at ss_cold
   With the first pump and tck starting 0.9 µs after tm, the pad at ss_cold sat about 13 LSB
   below out until about 730 ns after tm and was still 1.57 LSB low at the first read (testmode
   bench, ss_cold, schematic with the extracted array). With its well at vdd the pfet of the
   switch is off at V_SG = 0.85 V, and the nfet gate stays at its floor of vdd - V_T until the
   pump has lifted it. The boost nodes start at vss, and each half-cycle raises the low one by
   only the lift less a body-affected V_T of the charge switch, so the gate passes out + V_T only
   after four or five half-cycles. A pfet three times wider did not help on the short deck.

   ====================================================  ========  ========  ========  ========
   Attempt (testmode bench, schematic with the array)    tt        ss_cold   ss_hot    ff_hot
   ====================================================  ========  ========  ========  ========
   1: ring at 180 kΩ a stage, tck 0.9 µs after tm        0.0023    0.087     0.052     0.033
   2: ring at 300 kΩ, tck 1.3 µs after tm (kept)         0.036     0.0028    0.034     0.0007
   ====================================================  ========  ========  ========  ========

   The faster ring (3.3 MHz at ss_cold, 8.6 MHz at ff_hot, from mux_ron) met the row but took the
   deck to 727 s at ff_hot, over the 10 minute mark, because the run time grows with the number
   of pump edges and the ring's frequency spreads by 2.6 times over the corners. The ring is
   back at about 300 kΩ a stage (2.3 MHz at ss_cold, 5.6 MHz at ff_hot), and the tester waits
   1.3 µs. With the plate RC the deck runs faster than with the first pump even with the longer
   wait.

Maximum time step of the testmode deck
   With a maximum step of 5 ns the pad read 0.36 LSB high over the first span and 0.67 LSB high
   at the first read at tt (step error 0.521 LSB), because the pump's charge transfer was
   integrated too coarsely, and the run took 365 s. With 1 ns the step error was 0.0007 LSB and
   the run took 597 s. With 2 ns the figures agree with the 1 ns run to 0.0001 LSB (step error
   0.0008, first read 0.0064 LSB) and the run takes 535 s, so the deck uses 2 ns. About 2,800 of
   the 5,660 time points sit at the pump's and the clocks' edges, so a larger maximum step
   cannot shorten the run much further.

Compensation capacitors slowed the full-scale step
   The CI run of commit f2708c2 failed the settling row: 30.7 ns at ss_hot and 25.1 ns at
   ss_cold against 25 ns (step bench, schematic with the extracted array), where the run of
   e43a934, before the compensation capacitors, read 23.0 ns. With tm low each compensation
   node rested at vdd through its ramp resistor of about 115 kΩ alone, so each 45 fF capacitor
   hung an RC of about 6 ns on out. A full-scale step kicked the node and its recharge left a
   tail on out of about 2 mV (one LSB is 3.8 mV at ss_hot) 30 ns after the clock edge.

   ======================================================================  ========  ========  ==========  ===========
   Attempt (one bench at one corner, schematic with the extracted array)   step      step      mux_stress  testmode
                                                                           ss_hot    ss_cold   ff_hot      ss_hot
   ======================================================================  ========  ========  ==========  ===========
   before: compensation node on its resistor alone                         30.7 ns   25.1 ns   2.037 V     0.045 LSB
   1: pfet from each node to vdd, on while tm is low                       24.0 ns   not run   2.097 V     not run
   2: NOR of the phase and tmb drives the resistor, nfet to vss (kept)     23.8 ns   16.9 ns   2.040 V     0.119 LSB
   ======================================================================  ========  ========  ==========  ===========

   The figures come from ``signoff sim signoff/pemwake.toml BENCH --corner CORNER -j 1``, and
   the 'before' column from the CI run of f2708c2 and, for testmode, the test mux results above.
   The first attempt met the settling row, but out's fall from 255 to 0 in test mode pushes
   the compensation node 0.12 V below vss, and the pfet then had 2.097 V between that node and
   vdd. In the kept circuit the node rests at vss in normal mode, so the clamp is an nfet to
   vss and sees the same pair as the resistor's body, and the complement comes from a NOR of
   the phase and tmb, which rests low, in place of the plate NAND, which rests high. The largest
   mux stress is again the plate inverter's own kick (2.040 V across plateda and vss of
   xplatea_n at ff_hot, against 2.033 V on that pair before; the open row stays open). In test
   mode the complement now rises from vss when tm rises while the plates stay low, a single
   step of about 7 LSB on out that has decayed long before the first read. The testmode step
   error at ss_hot rose from 0.045 to 0.119 LSB and its first read from 0.034 to 0.062 LSB,
   against 0.5 LSB.

   The CI run of commit f3e39a1, with this change, read settling 23.8 ns at ss_hot and 16.9 ns at
   ss_cold, and mux_stress 1.923 V at tt, 1.771 V at ss_cold, 1.791 V at ss_hot (both across
   compa and vss, against 1.904 and 1.674 V before) and 2.040 V at ff_hot. Driven from the NOR,
   the compensation node overshoots vdd by 19 mV more at tt and 117 mV more at ss_hot than it
   did from the NAND. Both stay below 1.98 V, and the cause was not looked for.
