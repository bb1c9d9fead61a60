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
at ff_hot (bias_hold bench).

## Block diagram

```
 iref ──► pemwake_bias ──vbp,vbc──► pemwake_array (255 unit cells: 15 × 16 + 8 + 4 + 2 + 1)
 pd   ──►  (boost window on pd fall       │ 19 segments
            and on power-on)              ▼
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

Every figure below comes from one `.ci/run` of commit e43a934 on a clean clone (41 minutes on
8 cores, verdict SIGNOFF OPEN), at the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot
(125 C, 1.62 V) and ff_hot (125 C, 1.98 V), with resistor and capacitor corners as in
`signoff/pemwake.limits.toml`. The array is its extracted layout (C-only extraction of
`layout/pemwake_array.py`), and every other block is its schematic with estimated wire loads.
"Worst" is the worst corner or sample.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| Wake-up to 0.5 LSB at code 255 | ≤ 200 ns | 107.2 ns | ss_hot | 33.4 ns (ss_cold) |
| Full-scale step settling to 0.5 LSB | ≤ 25 ns | 23.0 ns | ss_hot | 12.3 ns |
| DNL, 20 mismatch samples | ≤ 0.5 LSB | 0.40 LSB | tt | 0.13 LSB |
| End-point INL, 20 mismatch samples | ≤ 1.0 LSB | 0.38 LSB | tt | 0.16 LSB |
| Mid-scale noise, 1 kHz to 1 GHz | ≤ 200 µV | 141.9 µV | tt, 125 C | 128.1 µV (27 C) |
| Active power, 40 MHz, codes 0 and 255 | ≤ 2.0 mW | 1.61 mW | tt | |
| Power-down current | ≤ 5 µA | 2.53 µA | ff_hot | |
| Full scale | 0.76 to 0.84 V | 0.802 V | tt | |
| Transfer error, every thermometer carry | ≤ 0.5 LSB | 0.103 LSB | ss_hot | 0.029 LSB |
| Phase margin of the bias loops | ≥ 60° | 68.0° | ff_hot | 70.7° |
| Start-up error 1 µs after the supply ramp | ≤ 0.5 LSB | 0.21 LSB | ss_hot | 0.013 LSB |
| Test mode step error | ≤ 0.5 LSB | not built | | |
| Stretch: wake-up | ≤ 100 ns | 107.2 ns, missed | ss_hot | 33.4 ns |
| Stretch: DNL | ≤ 0.3 LSB | 0.40 LSB, missed | tt | |

Rows of the project's own, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Wake-up after a 10 µs sleep, 20 mismatch samples at tt | ≤ 200 ns | 93.3 ns | tt |
| The same, 20 mismatch samples at ss_hot | ≤ 200 ns | 110.0 ns | ss_hot |
| Full scale under mismatch, σ/mean of 20 samples | ≤ 1% | 0.91% | tt |
| Step on out when the vbp filter bypass is released | ≤ 0.1 LSB | 0.071 LSB | ff_hot |
| Reference chain settled before the join, after a 1 ms sleep | ≥ 0 ns | 521 ns | ff_hot |
| Held output after eight short sleeps without a join | ≤ 0.5 LSB | 0.75 LSB, missed | ss_hot |
| Saturation margin of source, cascode and bias sinks | ≥ 50 mV | 50.2 mV | ss_cold |
| Start-up error 1 µs after pd is released late | ≤ 0.5 LSB | 0.49 LSB | ss_hot |
| Static error with each segment added in turn | ≤ 0.5 LSB | 0.042 LSB | ss_hot |
| Driver latch hold margin | ≥ 100 ps | 270 ps | ff_hot |
| Clock edge to steering-pair crossing | ≤ 1.5 ns | 0.59 ns | ss_cold |
| Test mux on-resistance, 0 to 1 V | ≤ 1 kΩ | 434 Ω | ss_hot |
| Largest voltage across a test mux device, 0 to 255 and back | ≤ 1.98 V | 2.034 V, missed | ff_hot |
| Pad against out after a 100 µs pause with no clock | ≤ 0.5 LSB | 0.031 LSB | ff_hot |

The array configuration (`signoff run signoff/pemwake_array.toml`) passed in the same run:
Magic and KLayout DRC clean, netgen LVS matched, segment capacitance within the schematic's
device capacitance plus 0.3 pF at tt, ss_hot and ff_hot, and the layout fault caught.
`doc/crossings.rst` records the crossing corners, run once outside CI.

The two missed project rows, the sequencer, the model, the logic's OpenROAD flow and the
datasheet are open; `signoff/pending` lists them. The start-up row with a late pd and the
saturation margin have little room at ss_hot and ss_cold.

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
`spec` folder.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit | one SPICE subcircuit a block; `make_array.py` types out the array |
| rtl | the register, test sequencer, clock mux and thermometer decoder in SystemVerilog |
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
