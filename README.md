# Pemwake

Pemwake is an 8-bit current-steering DAC hard macro on sky130 that sets the trip threshold of a
processor core's supply-droop detector. It sleeps with the core and wakes to within half an LSB
of its full-scale output in under 200 ns. A PMOS cascode array of 255 unit cells (2.24 µA each)
is steered between a 1.4 kΩ res_high_po output load and a matched dummy load, so the supply
current does not depend on the code. The output spans 0 to 0.8 V into the detector's 1 pF
input. A test mode connects the output to an analog pad through a bootstrapped switch.

The wake-up rests on the bias generator, which holds the array's gate line vbp through sleep.
In power-down the cascode gate vbc is pulled to vdd, so the array carries no current while vbp
floats on its 37 pF at its operating voltage. At wake-up only vbc has to move, and a boost copy
of its branch lands it within tens of nanoseconds. The matched reference chain restarts behind
the isolated vbp and is joined to it again 1.5 µs later, through a bypass that is released in
two steps, and a 5.3 MΩ filter then keeps the chain's noise off the output. Every awake period
longer than the join time refreshes the held value, which droops by 0.025 mV over a 1 ms sleep
at ff_hot (bias_hold bench, schematic of the bias generator, CI run of 9ad7e35). A wake
controller of its own (pemwake_wake) times these steps. At power-on the bias runs this sequence
once whatever pd is, with every segment steered to dump while pd is high, so the first wake-up
after power-on is an ordinary one (first_sleep row, below). clk and tck pass kit clock gates that pd closes, so no clock
reaches the register or the drivers in power-down.

Until the join the output comes from the held vbp and not from iref, so the 200 ns wake-up holds
only while the die temperature stays within about 0.2 K and the supply within about 20 mV of
their values at sleep entry, for sleeps of the order of a millisecond. A 3% drift of the held
bias leaves 7.6 LSB at 200 ns, and a 1 s sleep 313 LSB at ff_hot. The rows that hold the
wake-up to drift, supply moves and long sleeps are open, and the refresh that they need is not
built yet (its timer is, `circuit/pemwake_timer.spice`).

## Block diagram

```
 iref ──► pemwake_bias ──vbp,vbc──► pemwake_array (255 unit cells: 15 × 16 + 8 + 4 + 2 + 1)
 pd   ──► pemwake_wake ──► (boost window  │ 19 segments
          on pd fall and on power-on)     ▼
 clk, tck, tm, rst_n ──► pemwake_register ──q──► pemwake_decoder ──► 19 pemwake_driver ──► 19 pemwake_switch
 code[7:0] ────────────►  (sequencer,       dclk ─────────────────────────┘                    │ out  │ dump
                           clock mux)                        pemwake_load: RL ◄────────────────┘ RD ◄─┘
                                  out (1 pF detector) ──► pemwake_mux ──► pad (20 pF tester)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| iref | in | 10 µA | reference current, sunk from the pin by the chip's reference |
| pd | in | CMOS | 1 puts the macro in power-down; wake-up starts on its falling edge |
| clk | in | CMOS, up to 40 MHz | code is registered on the rising edge and reaches out on the falling edge |
| code[7:0] | in | CMOS | setup and hold to the rising edge of clk; in test mode, the start code |
| tm | in | CMOS | 1 selects test mode: out to pad, tck clocks the sequencer; changed only while clk and tck are low |
| tck | in | CMOS, up to 2 MHz, may stop | tester clock: the first rising edge after rst_n loads code, each later one adds one |
| rst_n | in | CMOS | asynchronous reset of every flop of the logic (code 0) |
| out | out | 0 to 0.8 V | to the detector's 1 pF input |
| pad | out | as out | to the analog test pad, 20 pF tester load |

## Results

`doc/datasheet.rst` is the reference manual: ports, operating conditions, the table of
characteristics with minimum, typical and maximum, timing, the wake-up and test-mode sequences,
area and plots. Every figure below comes from one `.ci/run` of commit 36f98fa on a clean clone
(111 minutes on 8 cores, verdict SIGNOFF OPEN with seven open rows: startup, mux_stress,
wakeup_drift, wakeup_supply, wakeup_long, poweron_ramp and line), at the corners tt
(27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (125 C, 1.62 V) and ff_hot (125 C, 1.98 V),
with resistor and capacitor corners as in `signoff/pemwake.limits.toml`. In the decks of the
whole core the array is its extracted layout (C-only extraction of `layout/pemwake_array.py`),
and every other block is its schematic with estimated wire loads. The held-bias rows and the
timer rows run on their own blocks' schematics. "Worst" is the worst corner or sample.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| Wake-up to 0.5 LSB at code 255 | ≤ 200 ns | 111.8 ns | ss_hot | 35.1 ns (ss_cold) |
| Full-scale step settling to 0.5 LSB | ≤ 25 ns | 24.0 ns | ss_hot | 12.8 ns (ff_hot) |
| DNL, 20 mismatch samples | ≤ 0.5 LSB | 0.27 LSB | tt | 0.10 LSB |
| End-point INL, 20 mismatch samples | ≤ 1.0 LSB | 0.57 LSB | tt | 0.14 LSB |
| Mid-scale noise, 1 kHz to 1 GHz | ≤ 200 µV | 138.8 µV | tt, 125 C | 125.3 µV (27 C) |
| Active power, 40 MHz, codes 0 and 255 | ≤ 2.0 mW | 1.53 mW | tt | |
| Power-down current, clk at 40 MHz and tck at 2 MHz, code static | ≤ 5 µA | 3.48 µA | ff_hot | |
| Full scale | 0.76 to 0.84 V | 0.802 V | tt | |
| Transfer error, every thermometer carry | ≤ 0.5 LSB | 0.104 LSB | ss_hot | 0.029 LSB (tt) |
| Test mode step error on the pad, tck at 2 MHz | ≤ 0.5 LSB | 0.149 LSB | ss_cold | 0.042 LSB (tt) |
| Phase margin of the bias loops | ≥ 60° | 68.0° | ff_hot | 70.7° (ss_cold) |
| Start-up error 1 µs after a supply ramp of 1 µs, 100 µs or 10 ms, worst of the three | ≤ 0.5 LSB | 0.69 LSB, missed | ss_cold | 0.21 LSB (ff_hot) |
| Model against transistors, mid-scale noise | ≤ 15% | 4.4% | tt | |
| Sequencer bench failures (Icarus, 256 codes) | 0 | 0 | | |
| Outputs unknown after reset (Icarus, RTL and netlist) | 0 | 0 | | |
| Logic flow: routing and DRC violations | 0 | 0 | | |
| Logic flow: setup slack, slow and fast corners | ≥ 0 ns | 7.70 ns | | |
| Logic flow: hold slack, slow and fast corners | ≥ 0 ns | 0.132 ns | | |
| Stretch: wake-up | ≤ 100 ns | 111.8 ns, missed | ss_hot | 35.1 ns |
| Stretch: DNL | ≤ 0.3 LSB | 0.27 LSB | tt | 0.10 LSB |

Rows of the project's own, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Saturation margin of source, cascode and bias sinks | ≥ 50 mV | 50.2 mV | ss_cold |
| Start-up error 1 µs after pd is released 10 µs after a 1 µs ramp | ≤ 0.5 LSB | 0.108 LSB | ss_hot |
| First wake after power-on, pd released 10 µs after a 1 µs ramp | ≤ 200 ns | 49.6 ns | ss_hot |
| First wake after power-on with pd high until 200 µs after a 1 µs ramp, past the load, to 0.5 LSB through the join | ≤ 200 ns | 90.2 ns | ff_hot |
| Static error with each segment added in turn | ≤ 0.5 LSB | 0.042 LSB | ss_hot |
| Driver latch hold margin | ≥ 100 ps | 522 ps | ff_hot |
| Clock edge to steering-pair crossing | ≤ 1.5 ns | 0.60 ns | ss_cold |
| Test mux on-resistance, 0 to 1 V | ≤ 1 kΩ | 475 Ω | ss_hot |
| Largest voltage across a test mux device, 0 to 255 and back | ≤ 1.98 V | 2.042 V, missed | ff_hot |
| Pad against out after a 100 µs pause with no clock | ≤ 0.5 LSB | 0.003 LSB | ff_hot |
| Wake-up after a 10 µs sleep, 20 mismatch samples at tt | ≤ 200 ns | 89.2 ns | tt |
| The same, 20 mismatch samples at ss_hot | ≤ 200 ns | 105.8 ns | ss_hot |
| Full scale under mismatch, σ/mean of 20 samples | ≤ 1% | 0.64% | tt |
| Step on out when the vbp filter bypass is released | ≤ 0.1 LSB | 0.071 LSB | ff_hot |
| Reference chain settled before the join, after a 1 ms sleep | ≥ 0 ns | 549 ns | ff_hot |
| Held output after eight short sleeps without a join | ≤ 0.5 LSB | 0.109 LSB | ss_hot |
| iref moved by 3% during a sleep, error 200 ns after pd falls (bias alone) | ≤ 0.5 LSB | 7.67 LSB, missed | tt |
| vdd moved across its range during a sleep, the same (bias alone) | ≤ 0.5 LSB | 8.41 LSB, missed | ss_cold |
| A 1 s sleep, the same (bias alone) | ≤ 0.5 LSB | 313 LSB, missed | ff_hot |
| Error 1 µs after a supply ramp of 1 µs, 100 µs or 10 ms, pd low (bias alone) | ≤ 0.5 LSB | 0.84 LSB, missed | ss_cold |
| First wake after power-on with pd high until after the load, error 200 ns after pd falls (bias alone) | ≤ 0.5 LSB | 0.27 LSB | tt |
| Full scale against vdd, 1.62 to 1.98 V (bias alone) | ≤ 2 LSB/V | 27.1 LSB/V, missed | ss_cold |
| Refresh timer period (timer alone) | 500 to 2000 µs | 1333 µs | ss_cold |
| Refresh timer current over a period (timer alone) | ≤ 0.4 µA | 0.268 µA | ff_hot |
| Model DNL yield, 10,000 samples, unit σ from the extracted array | ≥ 99.9% | 100% | tt |
| Pad at code 255 before the first tck edge, 1.3 µs after tm | ≤ 0.5 LSB | 0.115 LSB | tt |

The array configuration (`signoff run signoff/pemwake_array.toml`) passed in the same run:
Magic and KLayout DRC clean, netgen LVS matched, segment capacitance within the schematic's
device capacitance plus 0.3 pF at tt, ss_hot and ff_hot, and the layout fault caught. The main
configuration caught its three planted faults (two circuit faults and one logic fault).
`doc/crossings.rst` records the crossing corners, run once outside CI.

The mux stress row is open after three recorded attempts (`doc/design_notes.rst`): at ff_hot the
supply is itself 1.98 V, and the mux's nodes go 50 to 140 mV past a rail. In this run the worst
was 2.042 V across the output of a plate inverter (xplatea_n) and vss, the inverter's own kick
past vdd. The figure depends on the code at which the deck's operating point starts: where it
started at code 255, the first clock edge dropped out from full scale with the mux off and
pulled boosta 0.136 V below vss (2.116 V, CI run of 8f6a88a). The three held-bias rows are open
after four recorded attempts at a reference chain held through sleep and joined at wake-up, each
of which left the chain's held gates 70 to 170 mV off; a scratch deck whose chain never stops
shows that the chain, without the 17 pF MOS capacitor on vbp, would re-acquire a 3% error to
0.08 to 0.33 LSB in 200 ns. The wake-up budget (`doc/wake_budget.rst`) and its review
(`doc/design_review.rst`) give the plan and its faults. A level detector and a slope detector
now run the power-on load, and the 1 µs and 100 µs ramps are met. After a 10 ms ramp the locked
startup row and the poweron_ramp row miss at ss_cold, because vbp is released while vdd still
rises and the filter lags the chain by the supply sensitivity. The line row is open because the
iref pin and the vbp diode's sink mirror both move with vdd. A loop on the sink mirror and a
cascode on the pin met it in a scratch copy of the bias but took the saturation margin below
50 mV, so it was not kept (design notes). The netlist changed, and with it the fixed-seed mismatch
draws, so the DNL, INL, wakeup_mismatch and full-scale spread figures differ from the previous
run with the same array. The full-scale spread came out at 0.64% in this draw and at 0.94% in
the CI run of 8f6a88a, against its 1% limit. The saturation margin has little room at ss_cold
(50.2 mV, the array's cascode at code 255). The bias generator, drivers, switches, load and mux
are not drawn yet.

## Use

The sign-off tool `signoff` is needed, with ngspice 45, Yosys, Icarus Verilog, OpenROAD with its
flow scripts in `$FLOW_HOME`, Magic, netgen, KLayout, the numpy, gdstk and matplotlib Python
packages and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Rows and
parts that are not met or not built yet are listed in `signoff/pending`.

```
make         # logic netlist, then every bench once at the typical corner
make test    # unit tests, then signoff run on signoff/pemwake_array.toml and signoff/pemwake.toml
```

Other targets: `make tables` rebuilds the gm/ID and delay tables in `build/tables`, `make array`
retypes `circuit/pemwake_array.spice`, and `make stimuli` rewrites the bench stimuli in
`benches/stim`. `make layout` draws the array into `build/pemwake_array.gds`, and
`make doc/pemwake_array.png` renders it. `make crossings` runs each block's shortest benches
once at the crossing corners of `crossings/pemwake_crossings.toml`, outside CI, and
`doc/crossings.rst` records the figures. `make sequencer` runs the logic's Icarus benches,
`make flow` the stock OpenROAD flow on the logic into `build/flow`, and `make datasheet
RUN=folder RUN_NAME="..."` redraws the datasheet's plots and table from one signoff run's
`spec` folder, and renders the array's layout plot again when the array has changed.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit | one SPICE subcircuit a block; `make_array.py` types out the array |
| rtl | the clock gates, register, test sequencer, clock mux and thermometer decoder in SystemVerilog |
| scripts | synthesis, the writer of the logic's SPICE netlist, the OpenROAD flow script and the datasheet's generators |
| flow | the flow's configuration, constraints and timing scripts |
| model | the Python model of mismatch, output pole and noise |
| sizing | gm/ID tables from ngspice sweeps of the kit devices, and their lookup |
| benches | ngspice decks, their stimuli, the measurement script, the model bench and the logic's Icarus benches |
| signoff | the locked limits, the configuration and the pending list |
| layout | the gdstk script of the array and its picture's renderer |
| crossings | the configuration of the crossing corners |
| doc | the datasheet, design notes, the design review table and the crossings record |
| tests | unit tests, their cases and the planted faults |
