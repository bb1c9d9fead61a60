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
     - A latch set while the supply is not ready keeps the bypass closed until the wide
       switch first opens.
     - ``startup`` and ``startup_late`` rows at every corner.

