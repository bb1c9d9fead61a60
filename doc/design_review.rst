Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second
review of the plan followed. Each finding below is a failing case worked through the plan, with
its severity, the fix taken and the test or run that covers it. Rows marked *not built yet* name
a part that does not exist in the tree; they are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - A long-channel cascode needs about 1.4 V of V_SG at ss_cold, so vbc would have to sit
       below ground and the unit sources fall into triode.
     - Short cascode (L 0.25 µm). vbc comes from a replica that needs no saturated NMOS sink
       near 0.2 V.
     - ``headroom`` bench (.op at codes 0 and 255, smallest V_SD - V_DSAT of source, cascode
       and the vbc generator) at every corner; ``transfer`` at every corner.
   * - DR2
     - high
     - The vbp diode branch with 10 pF puts about 115 µV on out, and the total passes 200 µV at
       125 C.
     - At least 30 pF on vbp, reference chain held to 30 µV, noise budget rebuilt per source.
     - ``noise`` at 27 C and 125 C, with each device's share printed in the run log.
   * - DR3
     - high
     - Power-on with pd held low gives no pd edge, so the wake-up boost never fires.
     - The boost window also opens on power-on, from a supply-ready detector.
     - ``startup`` at every corner.
   * - DR4
     - high
     - The first wake-up budget did not close: the reference node was slow, vbc was never
       boosted, and the array's triode gate capacitance doubled the charge on vbp.
     - vbc parked at vss in power-down, replica-referenced boost branches, budget rebuilt on
       40 pF, final value from a continuation with its drift printed.
     - ``wakeup`` at every corner, with vbp and vbc recorded and the drift printed.
   * - DR5
     - medium
     - The code could change on the clock edge that closed the driver latches, so the latches
       could hold a mixed code for a whole phase.
     - Code registered on the rising edge of clk, driver latches transparent while dclk is low.
     - ``hold`` bench (hold margin and clock-to-crossing) at ff_hot and ss_cold.
   * - DR6
     - medium
     - A plain transmission gate is off above about 0.75 V at ss_cold, so high codes never reach
       the 20 pF pad.
     - Bootstrapped NMOS pass switch, Ron at most 1 kΩ from 0 to 1 V at every corner.
     - ``mux_ron`` bench at every corner; ``testmode`` row at every corner, with the macro's
       synthesised sequencer.
   * - DR7
     - medium
     - Segment nodes that follow out at high codes add up to 0.7 pF, so the full-scale step
       misses 25 ns at ss_hot.
     - RL lowered to 1.4 kΩ with full scale raised to 571 µA, output capacitance budgeted at
       1.7 pF.
     - ``step`` at every corner on the schematic with estimated wire loads.
   * - DR8
     - medium
     - The benches as first planned needed 135 to 165 CPU-minutes, with single runs over the
       10 minute cap.
     - Coarse steps in quiet phases with breakpoints at edges, short holds, final values from
       short continuations.
     - CI prints each bench's run time.
   * - DR9
     - low
     - The transfer bench skipped 10 of the 15 thermometer carries.
     - Both sides of every carry are in the code list.
     - ``transfer`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R2.1
     - high
     - Supply applied with pd high opens the boost window from the supply-ready detector, and the
       boost branches then fight the vbp pull-up at about 200 times the power-down limit. A pd
       pulse of 30 ns inside the window does the same.
     - The window is a one-shot on the falling edge of sleep = pd or not supply-ready. While
       sleep is high the timers are held reset and the window is forced shut, so pd closes it at
       once and power-on cannot open it while pd is high.
     - ``powerdown`` bench: power-on asleep, a wake cut after 30 ns and a settled sleep, each
       held to the 5 µA limit.
   * - R2.2
     - high
     - vbc made as a replica current times a resistor leaves the cascode below saturation at
       ss_hot once the resistor is large enough for ss_cold.
     - vbc comes from a diode-connected replica of the cascode (9 units at 20 µA) whose source
       sits a res_high_po drop of about 0.33 V below vdd, so vbc tracks the cascode's own V_SG
       over corners. An nfet mirror sinks the 20 µA at vbc, and the headroom bench shows it
       saturated at every corner. The resistor's positive temperature coefficient raises the
       source V_SD when hot, where the unit source needs it.
     - ``headroom`` bench at every corner (smallest margin of source, cascode and both sinks
       at least 50 mV).
   * - R2.3
     - medium
     - The bootstrapped pad switch loses its gate charge when the tester clock stops, so a
       tester that dwells on a code reads it wrongly.
     - The bootstrap is refreshed from an oscillator inside the mux that runs while tm is high,
       so neither tck nor clk has to run.
     - ``mux_ron`` bench with no clock at all; the ``testmode`` bench reads code 255 on the
       pad after tm rises and before the first tck edge (``testmode_first_read`` row, every
       corner); ``mux_dwell`` holds the 100 µs pause on the mux alone.
   * - R2.4
     - medium
     - After a 50 ns sleep the reference chain is still settled, so a window that ends on the
       reference chain closes at once and vbp slews on the normal branch alone.
     - The window is a fixed timer (about 110 ns, 99 to 134 ns over corners), restarted on every
       falling edge of sleep, and does not depend on the reference chain.
     - ``wakeup`` bench wakes after a full, a 50 ns and a 300 ns sleep and reports the worst.

Third review
------------

The third review read the built first stage netlist by netlist, plotted its wake-up and step
waveforms at every corner, and ran the wakeup bench with mismatch. R3.1 to R3.3 come from those
runs and R3.4 to R3.8 from the reading.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R3.1
     - high
     - Wake-up under mismatch: the boost landed vbp 10 to 20% of full scale away from the
       normal branch's target, and 4 of 6 samples at tt woke in more than 200 ns. Every
       m = N copy in the bias was simulated with one finger's mismatch.
     - Every m = N copy carries mult = N. vbp is held through sleep, with the array's
       cascodes off, so no boost lands vbp at all; only vbc is boosted.
     - ``wakeup_mismatch`` rows, 20 samples at tt and 20 at ss_hot.
   * - R3.2
     - high
     - Full scale spread from 0.58 to 1.04 V over the 20 linearity samples, from the small
       reference mirrors.
     - Reference chain matched with real gate area (202 and 405 µm² pfets, 140 and 920 µm²
       nfets); it restarts behind the held vbp, so its size no longer costs wake-up time.
     - ``full_scale_spread`` row (linearity, 20 samples at tt, sigma/mean at most 1%).
   * - R3.3
     - medium
     - Opening the vbp filter bypass moved out by +0.3 to +0.4 LSB after it had settled.
     - The bypass is released in two steps, a narrow switch holding vbp to vbpd after the
       wide one has opened.
     - ``bypass_step`` row at every corner, read from the wakeup bench.
   * - R3.4
     - high
     - A matched reference chain restarted from the rails cannot settle inside the boost
       window.
     - vbp itself is held through sleep, and the chain restarts behind it and is joined
       1.4 to 1.9 µs after wake-up, once it has settled.
     - ``bias_hold`` bench at tt and ff_hot after a 1 ms sleep.
   * - R3.5
     - high
     - Sinks at gm/ID 5 fall out of saturation at vbpd and vbc at ss_cold.
     - The sinks at vbpd and vbc are W 4 µm, L 5 µm fingers at 3.6 µA a square, V_DSAT
       0.13 V at ss_cold.
     - ``headroom`` row at every corner.
   * - R3.6
     - high
     - The landing-error budget did not close at ss_hot: 66 ns after a 134 ns window leave
       room for 2.2 LSB.
     - The held vbp removes the landing error of vbp, and the vbc boost lands within tens
       of ns.
     - ``wakeup_mismatch`` at ss_hot, with the landing error at the window's end printed.
   * - R3.7
     - medium
     - The pass switch's gate lags a 0.72 V fall of out, so a mux device sees about 2.2 V. The
       mux was an nfet switch where a transmission gate is specified.
     - A pfet half in parallel, the pump's lift limited by divider capacitors to out, and
       RC delays in the ring and the non-overlap generator in place of long-channel
       inverters. The row is still missed at ff_hot, where the supply is itself 1.98 V
       (``signoff/pending``).
     - ``mux_stress`` and ``mux_ron`` rows at every corner.
   * - R3.8
     - medium
     - A 100 µs dwell in the macro's testmode deck runs past the 10 minute cap.
     - The dwell runs on pemwake_mux alone.
     - ``mux_dwell`` row at every corner; ``testmode`` (two spans and the first read) on the
       macro at every corner, 330 to 474 s a corner.

Review of the held vbp
----------------------

Holding vbp through sleep changed the architecture, so the bias netlist was read again case by
case, with the sleep and wake sequences a duty-cycled core produces.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H.1
     - high
     - An awake period shorter than the join time never joins vbp, so the held value is not
       refreshed. At the bench's first tolerances each such sleep and wake left 0.006 to 0.09
       LSB on the output, and eight cycles ended 0.75 LSB off at ss_hot.
     - None needed. A convergence run showed the loss to be the solver's charge error (it
       falls to 1 µV a cycle at reltol 1e-6 and chgtol 1e-18), and vbp has no DC path through a
       burst. The bench runs with the tight tolerances and reads 0.110 LSB at ss_hot, the held
       value's offset from the joined one (design notes).
     - ``burst_hold`` row at every corner (eight cycles).
   * - H.2
     - high
     - After a long sleep the filter resistor, floating at both ends, had leaked away from
       vbp and pulled it 0.31 mV at the join (0.65 LSB at ff_hot, wake-up 1452 ns).
     - The resistor's vbpd end closes at wake-up, so it meets vbp at vbpd's voltage.
     - ``wakeup`` bench, whose last wake follows three sleeps without a join.
   * - H.3
     - medium
     - A sleep much longer than 1 ms droops the held value. The droop is 0.025 mV over 1 ms at
       ff_hot, which by extrapolation reaches 0.5 LSB after about 10 ms.
     - None. Only the 1 ms sleep is simulated, and the datasheet gives the figure (Timing, pd).
     - ``bias_hold`` at tt and ff_hot.
   * - H.4
     - medium
     - At power-on vbp holds nothing worth keeping, and a first awake period shorter than
       the join would leave it isolated at a wrong value.
     - A latch set while the supply is not ready keeps the bypass closed until the narrow
       switch has opened at the end of the power-on load.
     - ``startup`` and ``startup_late`` rows at every corner.


Fourth review: the held bias in use
-----------------------------------

The whole CI was run on a clean clone, the circuit files were read netlist by netlist, and runs
moved what the benches had held constant: sleep length, supply and die temperature. A budget of
the wake-up that does not trust the held bias was then worked (``doc/wake_budget.rst``) and read
by one more reviewer with only the specification, the architecture and that budget (B1 to B12
below). Rows whose fix is *not built yet* are listed in ``signoff/pending``. The figures in the
last column come from ``signoff sim`` on commit 4eba37d's circuit with the wake controller split
into its own cell, bias with a lumped 255-unit load, at the four corners, except R4.6 and R4.11,
whose figures come from ``signoff sim`` on commits 9ef091f and 8823e88 with the clock gates and
the power-on load, and R4.4, R4.5 and R4.10, whose figures come from ``signoff sim`` of the
poweron bench with the level and slope detectors.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R4.1
     - high
     - The held V_SG sits below the unit source's zero-temperature-coefficient point, so the
       array current moves 0.9 to 1.1 %/K at a fixed vbp (2.3 to 2.7 LSB/K at code 255). A die
       2 K cooler at wake-up is −5.6 LSB off 200 ns after pd falls.
     - Not built yet. The value at 200 ns must come from iref through a faster chain joined at
       wake-up. Four attempts are recorded in the design notes.
     - ``wakeup_drift`` row at every corner: 7.1 to 7.7 LSB, pending.
   * - R4.2
     - high
     - vbp creeps during a long sleep, and at ff_hot the floating filter resistor leaks away
       and the off isolation switch pulls vbp down. After 1 s the output is 313 LSB off at
       ff_hot and 67 LSB at ss_hot 200 ns after pd falls.
     - Not built yet. A refresh about every 1 ms bounds every held node's drift.
     - ``wakeup_long`` row (1 s sleep, gmin 1e-15) at every corner: 0.66 to 313 LSB, pending.
   * - R4.3
     - high
     - The supply moves during sleep. vbp keeps its V_SG, but the chain's own V_SG moves with
       vdd, so the held value is stale: 8.4 LSB (ss_cold, 1.62 to 1.98 V) and 5.6 LSB (ff_hot,
       1.98 to 1.62 V) 200 ns after a 100 µs sleep.
     - Not built yet. Re-acquisition at wake-up, and the chain's mirrors cascoded where the
       headroom allows.
     - ``wakeup_supply`` row at ss_cold and ff_hot, pending.
   * - R4.4
     - high
     - A 100 µs supply ramp with pd low leaves out at 0 V for more than 100 µs, because the RC
       supply-ready detector never fires and the chain locks into a zero-current state.
     - Built on the fifth attempt (design notes). A level detector on one pfet threshold and a
       resistor, with hysteresis, sets the fresh latch below 1.15 to 1.43 V, and a slope
       detector keeps vbp on the live diode until the supply has stopped rising, so the chain
       cannot lock.
     - ``poweron`` bench, bias alone: 0.003 to 0.11 LSB 1 µs after a 100 µs ramp at the four
       corners. The locked ``startup`` row runs the whole macro through ramps of 1 µs, 100 µs
       and 10 ms.
   * - R4.5
     - high
     - Power-on with pd held high ties vbp to vbpd, which the power-down pull-up holds at vdd:
       −255 LSB 200 ns after pd first falls.
     - The bias runs the power-on sequence whatever pd is (halt = pd and not fresh), with vbc
       landed, and the decoder steers every segment to dump while pd is high.
     - ``poweron_wake`` row (bias alone, pd released 200 µs after a 1 µs ramp, once the load
       has ended): 0.006 to 0.27 LSB 200 ns after pd falls at the four corners;
       ``startup_late`` and ``first_wake`` on the whole macro, pd released 10 µs after the ramp.
   * - R4.6
     - medium
     - clk at 40 MHz in power-down toggles the register and the 19 driver latches: 25.9 µA at
       ff_hot against 5 µA.
     - clk and tck each pass a kit clock gate (sky130_fd_sc_hd__dlclkp_1) enabled by pd low,
       ahead of the clock mux.
     - ``powerdown`` row with clk at 40 MHz and tck at 2 MHz on a clocked copy: 0.31 µA of
       clock current, 2.59 µA in all at ff_hot; the sequencer and reset benches with pd
       high.
   * - R4.7
     - high
     - A refresh that ties vbp to the chain while vbc is parked writes a conducting array's
       value into an array that is off, and the next wake-up starts 50 to 80 LSB off.
     - Every refresh and the power-on load run with vbc landed and every segment steered to
       dump (not built yet).
     - Refresh-phase cases on the bias with a lumped load, not built yet.
   * - R4.8
     - high
     - A refresh every 50 µs from the rails costs 6 to 25 µA on average.
     - A refresh about every 1 ms from held values (budget: 0.75 µA plus the timer).
     - ``powerdown`` row averaged over whole refresh periods, not built yet.
   * - R4.9
     - high
     - Re-acquisition from held chain nodes settles in cascade: with the chain as built a 3%
       held error reaches 0.2% after 190 ns at tt in an ideal three-pole model, before any
       switch kick.
     - The 17 pF MOS capacitor on vbp is taken out in the plan, for τ(vbp) of 13 to 15 ns,
       with 164 µV of noise at 125 C against 200 µV. The chain's kicks (B1, B4) stopped the
       first attempts.
     - ``wakeup_drift`` and ``wakeup_mismatch`` at tt and ss_hot.
   * - R4.10
     - high
     - A level detector that ends the power-on bypass as soon as it trips lets the filter in
       while vdd still rises: 2 to 5 LSB 1 µs after a 100 µs ramp.
     - The slope detector holds the bypass while vdd rises faster than about 8 V/ms. A 10 ms
       ramp is slower than that, and its error is the filter's lag times the line
       sensitivity, which is not met (R4.3).
     - ``poweron_ramp`` row: 0.22 to 0.84 LSB 1 µs after a 10 ms ramp, pending at ss_cold.
   * - R4.11
     - medium
     - A whole-macro powerdown deck with a 40 MHz clock and a 1 ms refresh needs 0.5 to 2
       CPU-hours a corner.
     - The row is the whole macro's worst static window plus the current that running clocks
       add to a clocked copy of the logic, clock gates and drivers in the same deck. There is
       no refresh, so no third part.
     - ``powerdown`` row at ff_hot, 2.59 µA.
   * - R4.12
     - high
     - A power-on load ending with pd high let halt's vbpd pull-up beat the narrow switch's
       opening: first wake 0.51 LSB off at 200 ns (ss_hot).
     - Fresh latch clears once the narrow gate is down.
     - ``first_sleep`` at every corner.
   * - B1
     - high
     - A held diode's drain runs to a rail in sleep, and joining it to its gate at wake-up puts
       11 to 22% on nref, 3 to 6% on ng and 8 to 11% on vbp, so a 3% held error reaches 0.2%
       only after 213 to 228 ns at ss_hot. Attempt 1 showed it: each held node also stepped 70
       to 80 mV at sleep entry as its devices went into triode.
     - Keep each diode's drain at its gate voltage through sleep, or let every held gate float
       until its drains are back at their operating points. Not built yet.
     - ``wakeup_drift`` at every corner, with the steps on nref, ng and vbp probed.
   * - B2
     - high
     - The τ table takes C from the devices' gate capacitance only. The wiring and junctions on
       vbp stay when the MOS capacitor goes, about 20 pF in all, so τ(vbp) is 20 to 24 ns and
       a 5% held error at ss_hot settles at 204 ns.
     - Take node capacitance from the extracted array and drawn wiring. Raise the diode's gm
       if 15 ns is needed, and count the current in the refresh budget.
     - A small-step run on the extracted array at ss_hot fitting τ(vbp), not run yet.
   * - B3
     - high
     - Only the narrow bypass switch joins vbp to the diode at wake-up, and its 1.7 to 3.5 kΩ
       on 11 to 18 pF adds 19 to 63 ns to τ(vbp).
     - Close the wide switch on the pd fall as well, and keep the two-step release.
     - The ``wakeup_drift`` bench at ss_cold and ff_hot.
   * - B4
     - high
     - The chip's sink pulls the iref pin to vss while the pin switch is open, and joining the
       pin to the held nref at wake-up moves nref 9 to 58 mV for 50 to 200 fF on the pin.
       Attempt 2 showed nref falling from 0.61 to 0.45 V at tt.
     - Recharge the pin from a replica diode before the nref diode switch closes, and state
       the largest pin capacitance in the datasheet. Not built yet.
     - ``wakeup_drift`` with 0.2 and 1 pF on the iref source, not built yet.
   * - B5
     - high
     - The plan does not order the diode switch against the vbc park and the sink at sleep
       entry; 1 ns of overlap stores 5 to 8% of full scale on vbp.
     - Open the diode switch first, then park vbc and cut the sink after a break-before-make
       delay that holds at ss_cold and ff_hot.
     - Refresh-phase cases with pd moving at each step of the sequence, not built yet.
   * - B6
     - medium
     - The ng diode switch leaks subthreshold current as well as junction current, 0.9 to
       1.3 mV/ms on 5.8 pF at ff_hot against a 1 mV budget.
     - A stacked long-channel switch with its middle node held, or no V_DS across it in
       sleep.
     - ``wakeup_long`` at ff_hot and ss_hot with gmin 1e-15, per held node.
   * - B7
     - medium
     - A diode probe on the pin and an inverter cannot tell iref present from absent at
       ss_cold and ff_hot, and a misread closes the chain with no iref (−255 LSB).
     - A weak current-source pull-up of about 1 µA against iref, so the pin goes to a rail
       either way.
     - A refresh with iref at 0 and 10 µA at every corner, not built yet.
   * - B8
     - medium
     - With iref absent every refresh is skipped and nothing bounds the drift, and the plan
       does not flag the state.
     - A stale flag on a skipped refresh, and a full load once iref returns. The datasheet
       states that 200 ns holds after a completed refresh.
     - Refresh-phase cases with iref absent for three periods, not built yet.
   * - B9
     - high
     - The plan defines no power-on load, so with pd high from power-on the held nodes carry
       power-up values until the first refresh.
     - A load on the level detector's rising edge, with the array into dump and the bypass
       closed, whatever pd is.
     - ``startup`` bench with pd held high, not built yet.
   * - B10
     - medium
     - The power-down sum leaves out the clock gates, the supply detector and the timer's
       spread. A period 40% short at ff_hot gives 4.85 µA before the detector.
     - Give the timer a period window at every corner and budget both ends.
     - ``powerdown`` row with clocks running and the refresh charge over the simulated period.
   * - B11
     - medium
     - Refresh-phase runs that wait for a 1 ms timer take 5 to 15 minutes each, over 2
       CPU-hours in all.
     - Set the timer's state by .ic so the first refresh fires within 2 µs, and measure the
       period in its own short bench.
     - CI prints each bench's run time.
   * - B12
     - medium
     - A 100 µs sleep holds no refresh, so a supply move inside it carries the chain's whole
       2.1 to 3.1% to the wake-up.
     - Start a refresh when the supply detector sees vdd move by a set step, or state the move
       as a condition.
     - ``wakeup_supply`` at ss_cold and ff_hot.
