Pemwake datasheet
=================

Pemwake is an 8-bit current-steering DAC hard macro on sky130 that sets the trip threshold of a
processor core's supply-droop detector. It is powered down with the core and wakes to within half
an LSB of its output in under 200 ns. A PMOS cascode array of 255 unit cells of 2.25 µA is
steered between a 1.4 kΩ res_high_po output load and a matched dummy load, so the supply current
does not depend on the code, and the output spans 0 to 0.8 V at tt into the detector's 1 pF
input. A test mode connects the output to an analog pad through a bootstrapped transmission gate
while a sequencer steps the code on the tester's clock.

Every figure in this datasheet comes from the CI run of commit 36f98fa named under Electrical
characteristics, unless its paragraph names another run, and says whether the deck ran the schematic with the extracted array, a
block's schematic alone, the Python model, Icarus or the OpenROAD flow.

Function
--------

The code is registered on the rising edge of clk and reaches the output on the falling edge,
because the segment drivers are latches that are transparent while the internal clock dclk is
low. The upper four bits drive 15 thermometer segments of 16 units and the lower four bits drive
binary segments of 8, 4, 2 and 1 units. The output is

   out = RL · I_unit · code

with RL = 1.4 kΩ and I_unit = 2.25 µA at tt, so one LSB is 3.15 mV (full scale 0.802 V at
tt). Full scale follows the res_high_po corner and spans 0.745 V (ff_hot) to 0.958 V (ss_hot)
(wakeup bench, schematic with the extracted array). The spread is
process, not mismatch, and the detector is expected to be trimmed against it.

The bias generator holds the array's gate line vbp on its own capacitance through power-down. pd
high pulls the cascode gate line vbc to vdd, which turns the array off, while vbp stays at its
operating voltage. When pd falls only vbc has to move, and a boost copy of its branch lands it
within tens of nanoseconds. The matched reference chain restarts behind the isolated vbp, and is
joined to it again 1.4 to 1.5 µs after wake-up (bias_hold bench, schematic of the bias
generator) through a bypass that is released in two steps.
A 5.3 MΩ res_high_po filter then keeps the reference chain's noise off the output. The wake
controller (pemwake_wake) times these steps, and pemwake_bias holds the analog bias alone.

Until the join the output is set by the held vbp and not by iref, so the 200 ns wake-up holds
only while nothing that sets the array current moves during the sleep. The conditions are
given under Wake-up conditions below.

Block diagram
-------------

::

    iref ──► pemwake_bias ──vbp,vbc──► pemwake_array (255 unit cells, 15 × 16 + 8 + 4 + 2 + 1)
    pd   ──► pemwake_wake ──►  (held vbp,    │ 19 segments
             (wake timers)     vbc boost)    ▼
    clk, tck, tm, rst_n ─► pemwake_logic ──► 19 pemwake_driver ──► 19 pemwake_switch
    code[7:0] ──────────►  (register, sequencer,      dclk                │ out    │ dump
                            clock mux, decoder)         pemwake_load: RL ◄┘  RD ◄──┘
                                    out (1 pF detector) ──► pemwake_mux ──► pad (20 pF tester)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 56

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - supply and ground
   * - iref
     - in
     - 10 µA
     - reference current, sunk from the pin by the chip's reference
   * - pd
     - in
     - CMOS
     - 1 powers the macro down and stops clk and tck at the macro's clock gates; wake-up starts
       on the falling edge
   * - clk
     - in
     - CMOS, up to 40 MHz
     - code is registered on the rising edge and reaches out on the falling edge
   * - code[7:0]
     - in
     - CMOS
     - the output code; in test mode, the start code
   * - tm
     - in
     - CMOS
     - 1 selects test mode: the pad is connected, tck clocks the sequencer; changed only while
       clk and tck are both low
   * - tck
     - in
     - CMOS, up to 2 MHz, may stop
     - tester clock; the sequencer moves on the rising edge and out on the falling edge
   * - rst_n
     - in
     - CMOS
     - asynchronous reset of every flop of the logic; the register goes to code 0
   * - out
     - out
     - 0 to 0.8 V at tt
     - to the detector's 1 pF input
   * - pad
     - out
     - as out
     - to the analog test pad, 20 pF tester load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - single supply for the analog core and the logic
   * - Junction temperature
     - −40 to 125 °C
     -
   * - Reference current iref
     - 10 µA
     - sunk from the pin, compliance down to about 0.3 V; present while pd is low and through
       the power-on load, and may be absent while pd is high after it
   * - Supply ramp at power-on
     - 1 µs to 10 ms, from zero
     - a 10 ms ramp is met at tt, ss_hot and ff_hot only (see Power-on)
   * - Load on out
     - 1 pF
     - the detector's input
   * - Load on pad
     - 20 pF
     - tester
   * - clk
     - up to 40 MHz
     -
   * - tck
     - up to 2 MHz
     - may stop for any time

The corners of the characteristics below are tt (27 °C, 1.8 V), ss_cold (−40 °C, 1.62 V),
ss_hot (125 °C, 1.62 V) and ff_hot (125 °C, 1.98 V), with the resistor and capacitor corners of
the kit that go with each (high at ss, low at ff).

Wake-up conditions
------------------

The held vbp is corrected only at the join, 1.4 to 1.5 µs after pd falls. Until then the output
carries whatever error the held bias has gathered during the sleep, about 2.5 LSB at code 255
for each percent of held error (held_error bench at tt and ss_hot, plot below). The 200 ns
wake-up to 0.5 LSB therefore holds only under these conditions between sleep entry and wake-up:

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Condition
     - Largest change
     - Measured
   * - Die temperature
     - about 0.2 K
     - 2.3 to 2.7 LSB/K at code 255 for the array at a fixed vbp (design review, R4.1); iref moved
       by 3% during the sleep gives 7.6 to 7.7 LSB at 200 ns at every corner (wakeup_drift)
   * - Supply vdd
     - about 20 mV
     - a move to the other end of the supply range gives 8.4 LSB at ss_cold and 5.6 LSB at
       ff_hot (wakeup_supply)
   * - Sleep length
     - 1 ms simulated and met
     - after 1 s, 0.66 LSB at tt, 2.2 LSB at ss_cold, 67 LSB at ss_hot and 313 LSB at ff_hot
       (wakeup_long, gmin 1e-15)

iref need not be present while pd is high, and no refresh runs in power-down, so the power-down
current holds no refresh share. Outside these conditions the output is right only after the
join, within about 1.8 µs at tt and 2.4 µs at ss_hot. The rows wakeup_drift, wakeup_supply and
wakeup_long hold the ±3% drift, a full supply move and a 1 s sleep to 0.5 LSB at 200 ns and are
open. Every figure in this section comes from the CI run named under Electrical
characteristics (bias and wake controller schematics with a lumped 255-unit load).

Electrical characteristics
--------------------------

Every figure in this section comes from one CI run of commit 36f98fa on a clean clone
(``CI=true HOME=$(mktemp -d) bash .ci/run``, 111 minutes on 8 cores on 26 December 2026),
whose verdict was SIGNOFF OPEN with seven open rows: startup, mux_stress, wakeup_drift,
wakeup_supply, wakeup_long, poweron_ramp and line. Min and Max are taken over the corners
and mismatch samples that the row runs, and Typ is the figure at tt, or the median of the tt
samples; a row run at one corner gives that corner's figure. The Source column says what made
each figure. "ngspice: schematic, extracted array" is a deck of the whole core, in which the
array is Magic's C-only extraction of its drawn layout and every other block is its schematic
with estimated wire loads. "ngspice: schematic" is a deck of one to three blocks on their
schematics (the held-bias rows run the bias and the wake controller with a lumped 255-unit
load, and the timer rows the timer alone). "model" is the Python model of ``model/pemwake_model.py``, its inputs simulated in
the same run. The logic rows come from Icarus (on the RTL, and on the synthesised netlist for
the reset row) and from the stock OpenROAD flow. The table lists the rows of the specification
and the project's own rows (headroom, startup_late and those after it), whose limits are the
project's.

.. include:: datasheet_figures.rst

Eight rows were not met in that run:

* startup, a row of the specification: 0.690 LSB at ss_cold 1 µs after a 10 ms supply ramp
  against 0.5 LSB. The 1 µs and 100 µs ramps read at most 0.24 LSB, and the 10 ms ramp 0.21 to
  0.31 LSB at the other corners (see Power-on).
* mux_stress, a row of the project's own: the largest voltage across two terminals of a test
  mux device is 2.042 V at ff_hot against 1.98 V, across the output of a plate inverter
  (xplatea_n) and vss. The figure depends on the code at which the deck's operating point
  starts. Where it started at code 255, the first clock edge dropped out from full scale to 0
  with the mux off, which pulled boosta to −0.136 V and gave 2.116 V across boosta and vdd of
  xoffa_c (CI run of 8f6a88a). The supply itself is 1.98 V at ff_hot, so the row leaves no
  room for any node that leaves the rails. Three attempts are recorded in the design notes, and
  the row stays open.
* wakeup_drift, wakeup_supply and wakeup_long, rows of the project's own on the bias and the
  wake controller: the held bias is corrected only at the join, so a 3% drift leaves 7.67 LSB,
  a supply move across the range 8.41 LSB (ss_cold), and a 1 s sleep 313 LSB (ff_hot) 200 ns
  after pd falls. Four attempts are recorded in the design notes, and the rows stay open. The
  wake-up conditions above state what the wake-up serves today.
* poweron_ramp, a row of the project's own on the bias and the wake controller: 0.84 LSB at
  ss_cold 1 µs after a 10 ms supply ramp, the same cause as the startup row (see Power-on).
* line, a row of the project's own: 27.1 LSB/V at ss_cold against 2 LSB/V (see Supply
  sensitivity).
* The stretch wake-up of 100 ns: 111.8 ns at ss_hot (82.3 ns at tt). The 200 ns limit is met.

The stretch DNL of 0.3 LSB was met in this run, 0.269 LSB in the worst of the 20 samples at tt.
The fixed-seed mismatch draws follow the netlist's device order, and the wake controller gained
devices, so the samples differ from those of earlier runs.

Timing
------

clk and code
   code is set up at least 20 ns before the rising edge of clk that registers it and held 0 ns
   after it. These are the input budgets of the logic's flow constraints (code may change from 0
   to 5 ns after a rising edge, 20% of the 25 ns period), which the routed logic meets at the
   slow and fast corners with a 5% derate (OpenROAD flow: setup slack 7.70 ns, hold slack 0.132
   ns). The 0 ns hold is that of the routed logic. The synthesised netlist in the macro's SPICE
   view has no hold buffers and fails with code changing at the rising edge of clk, so a
   simulation of that view needs code held past the edge. The output starts to move on the
   falling edge of clk and settles to 0.5 LSB of a full-scale step within 24.0 ns of it at worst
   (step bench, ss_hot, schematic with the extracted array).

pd
   The output is within 0.5 LSB of its value at full scale 200 ns after pd falls, after any
   sleep up to 1 ms, under the wake-up conditions above. The reference chain is joined to the
   held vbp 1.43 µs (ff_hot) to 1.52 µs (tt) after pd falls (bias_hold bench, schematic of the
   bias generator), and an awake period shorter than that leaves vbp held without a refresh.
   vbp droops by 0.025 mV over a 1 ms sleep at ff_hot, which leaves the output 0.054 LSB off at
   full scale (bias_hold bench, schematic of the bias generator), and 158 mV over 1 s (313 LSB,
   wakeup_long). Eight 300 ns sleeps in a row, each after 600 ns awake and so without a join,
   leave the output at most 0.109 LSB off (burst_hold bench, ss_hot, schematic of the bias
   generator).

pd and the clocks
   Each of clk and tck passes a kit clock gate (sky130_fd_sc_hd__dlclkp_1) that is open while
   pd is low. The gate takes pd while its clock is low, so a clock pulse that has begun when pd
   rises is completed, and a pulse that is high when pd falls is held back. A code clocked while
   pd is high is dropped, and the register keeps the code of the last edge before pd rose. While
   pd is high every segment is steered to dump, and out returns to the registered code when pd
   falls, with no clock edge needed. pd is asynchronous to both clocks. A pd edge that comes
   within the gate's setup time of a rising clock edge may pass or hold back that edge, so pd
   should change while the clock is low or stopped where the edge matters. Clocks may run while
   pd is high, at a cost given in the table (powerdown row). The power-down figure is with code
   static. Each change of code while pd is high draws current in the register's input gates.

rst_n
   rst_n is asynchronous. While it is low the register holds code 0, and the output follows
   on the next falling edge of dclk, or at once while dclk is low. rst_n must rise while clk
   and tck are low.

tm and tck
   tm changes only while clk and tck are both low, because the clock mux has no glitch filter.
   The sequencer moves on the rising edge of tck and out on the falling edge, so the pad holds
   a code from one falling edge of tck to the next and is read just before the falling edge.
   The first rising edge of tck comes at least 1.3 µs after tm rises. The mux's pump needs
   about 1.0 µs to lift the pass gate over out at ss_cold (testmode runs before this one,
   schematic with the extracted array, recorded in the design notes). In this run the testmode
   bench (schematic with the extracted array) reads the pad at code 255 just before that edge
   within 0.115 LSB of the same code read later, at every corner.

Wake-up sequence
----------------

1. pd rises. Every segment is steered to dump, the filter switches open, vbc is pulled to vdd
   and the array stops, and out falls to 0 V. vbp keeps its operating voltage.
2. pd falls. A boost copy of the vbc branch, ten times wider, drives vbc for a window set by
   a timer in the bias generator, and the output reaches 0.5 LSB of its final value in 35 to
   112 ns over the corners (wakeup bench, schematic with the extracted array).
3. The reference chain restarts from the rails behind the isolated vbp and comes within 0.2% of
   its final currents in 0.76 µs (tt) to 0.88 µs (ff_hot) (bias_hold bench, schematic of the
   bias generator).
4. 1.4 to 1.5 µs after pd fell (bias_hold bench, schematic of the bias generator), the chain is
   joined to vbp through a wide and a narrow bypass switch, which open in turn about 300 ns
   apart. The release leaves a step of 0.061 to 0.071 LSB on out (wakeup bench, schematic with
   the extracted array).

Power-on
--------

A level detector with hysteresis holds the wake controller in reset while vdd is below 1.15
to 1.43 V on a rising supply, and asserts reset again below 1.02 to 1.31 V (trip points over
the corners, scratch deck of the detector). Once it is ready, the bias runs one wake-up
sequence whatever pd is, with vbc landed, so vbp is loaded with the array conducting. Every
segment is steered to dump while pd is high, so out stays at zero then. vbp stays on the
filter bypass, tied to the live diode, until a slope detector sees that vdd has stopped
rising. The slope detector holds for ramps faster than about 8 V/ms and lets go 60 to 145 µs
after the supply stops (same scratch deck), and the release then takes about 2 µs. Until then
pd is ignored and the macro draws its active current. The load ends with the narrow bypass
switch open before the chain stops, so if pd is high then, the bias enters its first sleep as it
enters every later one, and the first wake-up is an ordinary one: within 0.5 LSB 40.5 to
90.2 ns after pd falls, read through the join (first_sleep row). iref must be present during
the load.

.. list-table::
   :header-rows: 1

   * - Case
     - Whole core (startup, first_wake, first_sleep)
     - Bias alone (poweron)
   * - 1 µs ramp, pd low, error 1 µs after the ramp
     - 0.013 to 0.24 LSB
     - 0.002 to 0.068 LSB
   * - 100 µs ramp, pd low, error 1 µs after the ramp
     - 0.003 to 0.11 LSB
     - 0.003 to 0.11 LSB
   * - 10 ms ramp, pd low, error 1 µs after the ramp
     - 0.21 to 0.69 LSB, 0.5 LSB missed at ss_cold
     - 0.22 to 0.84 LSB, 0.5 LSB missed at ss_cold
   * - pd high through a 1 µs ramp, released 10 µs later, during the load: wake-up to 0.5 LSB
     - 37.9 to 49.6 ns, code clocked from pd's fall
     -
   * - pd high through a 1 µs ramp, released 200 µs later, after the load: wake-up to 0.5 LSB
       read through the join (whole core), error 200 ns after pd falls (bias alone)
     - 40.5 to 90.2 ns, code clocked from pd's fall
     - 0.072 to 0.27 LSB

Figures from the CI run of 36f98fa. The whole core is the schematic with the extracted array,
and the bias alone is the bias and wake controller schematics with a lumped 255-unit load. The
end of the load is a race of a few ns, which the first_sleep deck resolves with a fine time
step. The bias-alone deck runs with a 1 µs maximum step and steps over it (design notes), so
its figure after the load is not a resolved one.

A 10 ms ramp rises too slowly for the slope detector, so vbp is released while vdd still
rises, and the filter then lags the chain by the supply sensitivity below. The error 1 µs
after such a ramp meets 0.5 LSB at tt, ss_hot and ff_hot but not at ss_cold. A pd pulse
during the load steers out to dump for the pulse and leaves the load running. A pulse that
spans the end of the load lets the bias enter its first sleep as if pd had been high
throughout (one scratch run at tt, recorded in the design notes).

Supply sensitivity
------------------

The full scale at code 255 moves with vdd by 21.2 LSB/V at tt, 27.1 LSB/V at ss_cold and
16.7 LSB/V at ff_hot, about 8 LSB across the supply range (line bench, bias and wake controller
schematics with a lumped 255-unit load). About 9 LSB/V of the
figure at tt is the output conductance of the bench's reference sink, because the iref pin sits
one V_SG below vdd and moves with it. A sink with a higher output resistance lowers the figure
by that share. The project's limit of 2 LSB/V is not met. A loop on the vbp diode's sink
mirror with a cascode on the iref pin met it in a scratch copy of the bias, but took the
saturation margin below 50 mV and the pin below 0.3 V, so it is not built (design notes).

Test-mode sequence
------------------

The production tester steps every code onto the pad as follows.

1. With tm, clk and tck low, rst_n is pulsed low. The register and the sequencer's load flag
   are cleared, and out goes to code 0.
2. code is set to the start code.
3. tm is raised with clk and tck low. The pad is connected to out, and the mux's oscillator
   starts lifting the pass gate.
4. After the wait given under Timing, each rising edge of tck moves the sequencer: the first
   one after rst_n rose loads the start code, and each later one adds one, wrapping from 255
   to 0. The pad is read before each falling edge of tck.
5. tm is lowered with clk and tck low.

Only rst_n clears the load flag. A return to test mode without a rst_n pulse goes on counting
from the code in the register, so the tester pulses rst_n before each entry. The mux keeps its
pass gate lifted from its own oscillator, so tck can stop on any code for any time (the
mux_dwell row of the table above reads the pad against out after 100 µs with no clock, within
0.003 LSB, on the schematic of the mux alone).

Area
----

The array is drawn. Its 255 unit cells and one dummy fill a 16 × 16 core, placed so that every
segment but b0 has its centroid at the centre, inside a ring of 68 dummies. It measures
99.1 µm × 93.1 µm (9,226 µm², the GDS that ``layout/pemwake_array.py`` drew in the run). In the
same run it was clean in Magic and KLayout DRC and matched its schematic in netgen LVS
(``signoff run signoff/pemwake_array.toml``, SIGNOFF PASS). The logic, placed and routed by the
stock OpenROAD flow in the same run, has a die of 2,944 µm² and a core of 2,002 µm² with
1,429 µm² in 170 cells (71% of the core), of which 31 are hold buffers that the flow added,
and two are the clock gates. The bias generator, drivers, switches, load and mux are not drawn yet,
so the macro's area is not known.

Plots
-----

``make datasheet`` draws the first five plots with ``scripts/datasheet_plots.py``, four from the
data of the CI run of commit 36f98fa and the held-error plot from ``signoff sim`` of its own
bench, which no row of the run needs, on commit 36f98fa, the commit of the CI run. It renders the layout with
``layout/render_png.py`` from the GDS that ``layout/pemwake_array.py`` draws.

.. figure:: pemwake_linearity.png

   Transfer, DNL and INL of the mismatch sample with the largest DNL (linearity bench, tt,
   schematic with the extracted array), with the model's DNL yield over 10,000 samples from the
   same run.

.. figure:: pemwake_wakeup.png

   Wake-up at code 255 after a 1 ms sleep at every corner (wakeup bench, schematic with the extracted array).

.. figure:: pemwake_held_error.png

   Error 200 ns after pd falls at code 255 against the held error, iref stepped by 0.2 to 10%
   during a sleep (held_error bench, tt and ss_hot, schematics of the bias and the wake
   controller with a lumped 255-unit load).

.. figure:: pemwake_step.png

   Full-scale step at every corner (step bench, schematic with the extracted array).

.. figure:: pemwake_noise.png

   Output noise density at mid-scale (noise bench, tt at 27 and 125 °C, schematic with the extracted array).

.. figure:: pemwake_array.png

   Layout of the array.
