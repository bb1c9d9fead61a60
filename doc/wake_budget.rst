Wake-up budget
==============

The wake-up must bring out to within 0.5 LSB (0.2%) of its final value 200 ns after pd falls
at code 255, whatever held value the sleep left. The held value may start the landing but the
value at 200 ns must come from iref. The design that this budget serves is below. Every
figure comes from an operating point of ``pemwake_bias`` as built (commit 4eba37d) with a
lumped 255-unit load, at the four corners, unless it says otherwise.

Plan
----

The chain (iref pin, nref pfet diode and its 2:1 mirror, ng nfet diode, the 46:7 vbp sink, the
58-unit vbp diode under its cascodes) stops in sleep with every gate node held:

- nref and ng are held on their own gate capacitance. A switch in series with the diode
  connection of each diode (nref to its drain, ng to its drain) opens first, then the current
  switches (the iref pin switch, the mirror's drain switch, the vbp sink's drain switch) open.
  Each drain then runs to its own rail with the channel still inverted, so no current flows.
- vbp and the vbp diode's gate vbpd are tied through the narrow bypass switch for the whole
  sleep and held together on their gate capacitance. The diode's drain is a separate node
  (dd) joined to vbpd by a switch S6 that opens at sleep entry.
- vbc is parked at vdd as today, so the array and the diode's cascodes carry no current.

At wake-up every current switch and both diode switches close at once, so nref and ng
re-acquire from their held values. vbc is landed by the existing ten-times boost. When the
boost ends, S6 closes and the vbp diode drives vbp through the closed bypass, so the output is
re-acquired from iref. About 1.5 µs later the bypass is released in two steps as today, and the
5.3 MΩ filter takes over for noise.

A refresh runs every T_r of about 1 ms while pd is high, from a low-power timer. It is a wake-up
with every segment steered to dump, so out stays at 0 V and the array conducts as in use. It
lasts about 1 µs and ends with the sleep entry sequence. A refresh first checks that iref is
present (a small probe diode on the pin, read by an inverter) and is skipped without closing any
chain switch if it is not. A pd fall during a refresh turns it into an ordinary wake-up.

Time constants
--------------

τ = C/gm of each node, with C the summed gate capacitance (cgg) of the devices on it:

.. list-table::
   :header-rows: 1

   * - Corner
     - τ(nref)
     - τ(ng)
     - τ(vbp), 17 pF MOS capacitor
     - τ(vbp), no MOS capacitor
     - iref pin
   * - tt
     - 28.6 ns
     - 25.8 ns
     - 29.6 ns (30.1 pF)
     - 12.7 ns
     - 0.603 V
   * - ss_hot
     - 32.2 ns
     - 30.7 ns
     - 33.7 ns (28.7 pF)
     - 14.5 ns
     - 0.539 V
   * - ss_cold
     - 25.9 ns
     - 23.2 ns
     - 27.3 ns (31.2 pF)
     - 11.7 ns
     - 0.327 V
   * - ff_hot
     - 31.6 ns
     - 29.9 ns
     - 32.8 ns (28.8 pF)
     - 14.2 ns
     - 0.924 V

The bound τ·σ² = (8/3)·C'ox·(gm/ID)·A_VT²/I for a pair at its best ratio gives 7.6e-13 s for
the nref pair at gm/ID 10 and 10 µA. The built pair (202 and 405 µm², gm/ID 10.4, ratio 2)
has σ 0.52% and τ 28.6 ns, which is on the bound. The ng pair (140 and 920 µm², gm/ID 11.2)
has σ 0.34%; its 6.5:1 ratio costs it a factor 2.2 against the bound, but the ratio is set by
the vbp diode's 130 µA and the sink's V_DSAT of 0.15 V at vbpd (0.29 V at ss_cold).

Cascade settling
----------------

A held error ε in every stage decays through three first-order stages. Time from the wake to
0.2% of the output, ideal cascade, step of 3% and 5%:

.. list-table::
   :header-rows: 1

   * - τ (nref, ng, vbp)
     - 3%
     - 5%
   * - 29, 26, 30 ns (as built, tt)
     - 190 ns
     - 213 ns
   * - 29, 26, 13 ns (no MOS capacitor, tt)
     - 137 ns
     - 155 ns
   * - 32, 31, 15 ns (no MOS capacitor, ss_hot)
     - 157 ns
     - 177 ns
   * - 22, 31, 15 ns (nref at gm/ID 7 with 45% of its area, ss_hot)
     - 137 ns
     - 154 ns

The chain as built cannot meet 200 ns with a 3% held error. The 17 pF MOS capacitor on vbp is
removed, which leaves about 13 pF (array gates, diode gates, wiring). Lowering nref's gm/ID to
about 7 with its area cut by (7/10.4)² keeps its σ and shortens its τ by a third, and is the
second step if the first is not enough. It lowers the iref pin by about 0.09 V, to about
0.24 V at ss_cold. The 200 ns also holds the vbc landing (33 to 107 ns today at the four
corners), which runs in parallel with the first part of the cascade, and the kick of S6 (below).

Switch kicks
------------

Closing S6 joins dd, which sat at vdd (58 cascode drains) or vss (46 sink drains) in sleep,
to vbpd. With about 0.1 to 0.15 pF on dd and 1.25 V across it, the kick is 0.1 to 0.2 pC, or
6 to 12 mV on 16 pF (5 to 9% of the current), removed with τ(vbp). Closing the diode switches of
nref and ng joins their drains (about 30 to 50 fF, at vdd or vss in sleep) to the held gates,
a kick of 1 to 2% each. These add to the held error and are the reason the cascade must
handle 5% and not only 3%.

Refresh
-------

Current during a refresh: array 571 µA into dump, vbp diode 130 µA, chain 30 µA, vbc branch
20 µA and its boost for the first tens of ns, about 750 µA. At 1 µs every 1 ms that is
0.75 µA on average, plus the timer (at most 0.4 µA), against 2.4 µA of room at ff_hot (the
static power-down current is 2.57 µA). The refresh length is set by the cascade from a small
held error, about 5 τ of the slowest stage (160 ns at ss_hot), and 1 µs leaves margin.

Held-node drift
---------------

At ff_hot (125 C) junction leakage is about 8 pA per µm of diffusion edge. The held nodes are
nref (3.0 pF), ng (5.8 pF), and vbp with vbpd (about 16 pF). Each held node must drift less
than 1% of its stage's current per refresh period, which is 1 mV on nref and ng and 1.3 mV on
vbp. One minimum n+ diffusion (W 0.42 µm) leaks about 10 pA, which is 3.3 mV on nref in
1 ms, so every diffusion on a held node is paired with a p+ one that leaks the other way, as on
vbp today (0.025 mV in 1 ms at ff_hot on 37 pF). The wakeup_long bench reads each held node's
drift over one period at ff_hot with gmin 1e-15 and with the default gmin.

Full-scale spread and noise
---------------------------

The chain's areas do not change in the first step, so full_scale_spread keeps its 0.91%
(20 samples at tt). Without the MOS capacitor the filter pole moves from about 0.8 kHz to
about 2.3 kHz. The noise bench (tt, schematic, scratch run at commit 4eba37d with the capacitor
removed) gave 155.6 µV at 27 C and 163.6 µV at 125 C, against 125.3 and 138.8 µV with it and a
200 µV limit. Quadrupling the filter resistor gained only 4 µV, so kT/C on vbp and not the
filter's pole dominates.
