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
 clk ──► pemwake_register ──q[7:0]──► pemwake_decoder ──► 19 pemwake_driver ──► 19 pemwake_switch
 code[7:0] ─►  (kit cells)    dclk ─────────────────────────────┘                  │ out   │ dump
                                                       pemwake_load: RL ◄──────────┘ RD ◄──┘
                                  out (1 pF detector) ──► pemwake_mux ──► pad (20 pF tester)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| iref | in | 10 µA | reference current, sunk from the pin by the chip's reference |
| pd | in | CMOS | 1 puts the macro in power-down; wake-up starts on its falling edge |
| clk | in | CMOS, up to 40 MHz | code is registered on the rising edge and reaches out on the falling edge |
| code[7:0] | in | CMOS | setup and hold to the rising edge of clk |
| tm | in | CMOS | 1 connects out to pad |
| tck, rst_n | in | CMOS | test sequencer clock and reset (the sequencer is not built yet) |
| out | out | 0 to 0.8 V | to the detector's 1 pF input |
| pad | out | as out | to the analog test pad, 20 pF tester load |

## Results

All figures below come from the schematic (estimated wire loads, no extracted layout), from
one `signoff run signoff/pemwake.toml` of the committed design on a clean clone, as `.ci/run`
runs it, at the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.62 V), ss_hot (125 C, 1.62 V) and
ff_hot (125 C, 1.98 V), with resistor and capacitor corners as in `signoff/pemwake.limits.toml`.
"Worst" is the worst corner or sample.

| Row | Limit | Worst | Where | Best |
|---|---|---|---|---|
| Wake-up to 0.5 LSB at code 255 | ≤ 200 ns | 176.3 ns | ss_hot | 131.8 ns |
| Full-scale step settling to 0.5 LSB | ≤ 25 ns | 21.6 ns | ss_hot | 11.5 ns |
| DNL, 20 mismatch samples | ≤ 0.5 LSB | 0.24 LSB | tt | 0.10 LSB |
| End-point INL, 20 mismatch samples | ≤ 1.0 LSB | 0.43 LSB | tt | 0.12 LSB |
| Mid-scale noise, 1 kHz to 1 GHz | ≤ 200 µV | 179.1 µV | tt, 125 C | 167.3 µV (27 C) |
| Active power, 40 MHz, codes 0 and 255 | ≤ 2.0 mW | 1.46 mW | tt | |
| Power-down current | ≤ 5 µA | 1.29 µA | ff_hot | |
| Full scale | 0.76 to 0.84 V | 0.807 V | tt | |
| Transfer error, every thermometer carry | ≤ 0.5 LSB | 0.075 LSB | ss_hot | 0.022 LSB |
| Phase margin of the bias loops | ≥ 60° | 70.8° | tt | 71.9° |
| Start-up error 1 µs after the supply ramp | ≤ 0.5 LSB | 0.38 LSB | ss_cold | 0.008 LSB |
| Test mode step error | ≤ 0.5 LSB | not built | | |
| Stretch: wake-up | ≤ 100 ns | 176.3 ns, missed | ss_hot | 131.8 ns |
| Stretch: DNL | ≤ 0.3 LSB | 0.24 LSB, met | tt | |

Rows of the project's own, from the design review, in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Saturation margin of source, cascode and bias sinks | ≥ 50 mV | 70.9 mV | ss_cold |
| Start-up error 1 µs after pd is released late | ≤ 0.5 LSB | 0.38 LSB | ss_cold |
| Static error with each segment added in turn | ≤ 0.5 LSB | 0.043 LSB | ff_hot |
| Driver latch hold margin | ≥ 100 ps | 270 ps | ff_hot |
| Clock edge to steering-pair crossing | ≤ 1.5 ns | 0.59 ns | ss_cold |
| Test mux on-resistance, 0 to 1 V | ≤ 1 kΩ | 434 Ω | ss_hot |

No row bounds full scale under mismatch. In the same run it spread from 0.58 V to 1.04 V over the
20 linearity samples, because the bias's reference mirrors are small, and `doc/design_notes.rst`
records it as open.

The sequencer, the model, the logic's OpenROAD flow, the array layout and the datasheet are not
built yet, so their rows are open; `signoff/pending` lists them. The run's verdict is
SIGNOFF OPEN.

## Use

The sign-off tool `signoff` is needed, with ngspice 45, Yosys, Magic, netgen, KLayout, the
gdstk Python package and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. Rows and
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
`doc/crossings.rst` records the figures.

## Layout of the repository

| Folder | Content |
|---|---|
| circuit | one SPICE subcircuit a block; `make_array.py` types out the array |
| rtl | the register and thermometer decoder in SystemVerilog |
| scripts | synthesis and the writer of the logic's SPICE netlist |
| sizing | gm/ID tables from ngspice sweeps of the kit devices, and their lookup |
| benches | ngspice decks, their stimuli and the measurement script |
| signoff | the locked limits, the configuration and the pending list |
| layout | the gdstk script of the array and its picture's renderer |
| crossings | the configuration of the crossing corners |
| doc | design notes, the design review table and the crossings record |
| tests | unit tests, their cases and the planted faults |
