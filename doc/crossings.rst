Crossings
=========

The four sign-off corners pair slow devices with high resistors at low supply and fast devices
with low resistors at high supply. The crossings below take the other pairings that the
specification's ranges allow, and each block's shortest benches run there once, outside CI.
Every figure comes from one ``make crossings`` run of commit 9cf7254 (``signoff sim
crossings/pemwake_crossings.toml ... --samples 0``), on the schematic of every block but the
array, which is the extracted layout. No mismatch is applied.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_hot_low
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_lowv_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_lowv_high
     - ff
     - 1.62 V
     - 125 C
     - high
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_cold_low
     - ss_hot_low
     - ff_hot_lowv_low
     - ff_hot_lowv_high
     - ff_cold_high
     - sf
     - fs
   * - Phase margin, deg (loop)
     - ≥ 60
     - 69.8
     - 68.7
     - 68.6
     - 69.5
     - 68.1
     - 67.7
     - 68.4
   * - Saturation margin, mV (headroom)
     - ≥ 50
     - 88.2
     - 90.1
     - 105.1
     - 61.8
     - 204.8
     - 140.6
     - 147.5
   * - Wake-up after a 10 µs sleep, ns (wakeup_mismatch deck)
     - ≤ 200
     - 84.7
     - 105.2
     - 89.1
     - 33.6
     - 72.0
     - 77.1
     - 87.7
   * - Transfer error at the major carries, LSB (transfer)
     - ≤ 0.5
     - 0.033
     - 0.033
     - 0.085
     - 0.162
     - 0.036
     - 0.030
     - 0.031
   * - Full scale, V (transfer)
     - 0.76 to 0.84 at tt
     - 0.641
     - 0.719
     - 0.728
     - 0.970
     - 0.899
     - 0.801
     - 0.803
   * - Driver hold margin, ps (hold)
     - ≥ 100
     - 572.9
     - 577.2
     - 373.1
     - 373.1
     - 239.2
     - 371.4
     - 356.9
   * - Clock to steering crossing, ns (hold)
     - ≤ 1.5
     - 0.590
     - 0.536
     - 0.358
     - 0.362
     - 0.245
     - 0.385
     - 0.360
   * - Mux on-resistance, Ω (mux_ron)
     - ≤ 1000
     - 310.9
     - 436.1
     - 383.2
     - 374.7
     - 123.4
     - 217.0
     - 276.2
   * - Mux device voltage, V (mux_stress)
     - ≤ 1.98
     - 1.705
     - 1.703
     - 1.666
     - 1.712
     - **2.043**
     - 1.854
     - 1.931
   * - Power-down current, µA (powerdown)
     - ≤ 5
     -
     -
     - 1.58
     - 1.93
     - 1.07
     -
     -

Power-down runs at the three fast crossings only.

Misses
------

The test mux exceeds 1.98 V at ff_cold_high (2.043 V across the boosted nodes), as it does at
the ff_hot sign-off corner (2.041 V). Both corners run at 1.98 V, where any node a few tens of
millivolts outside the rails already puts a device over the limit. The row stays open in
``signoff/pending`` with both figures.

Full scale leaves its 0.76 to 0.84 V window at five crossings. The row holds at tt only,
because RL's resistor corner moves full scale by design (0.64 V with low resistors at ss and
-40 C, 0.97 V with high resistors at ff and 125 C), so this is the expected process spread
rather than a miss.

Every other figure is met at every crossing.
