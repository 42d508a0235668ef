tuplatch datasheet
==================

tuplatch is a 64-bit SRAM read path on IHP SG13G2 (sg13_lv devices, 1.2 V nominal). A 16 by 4 array of 6T
cells is read one bit a cycle through a 4:1 transmission-gate column mux into a decap-assisted latch sense
amplifier. A 6-bit sign-magnitude capacitive trim cancels the amplifier's offset, and the control logic sets it
by a successive-approximation search after every reset.

This issue of the datasheet describes the first cut. Every figure comes from transistor-level schematic runs
with the kit's junctions and estimated wire loads, because no block is drawn yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - 200 MHz clock. High is the precharge phase, low the access phase.
   * - RST_N
     - in
     - Active-low reset. Its release starts the calibration.
   * - A_ROW[3:0], A_COL[1:0]
     - in
     - Address, registered on the rising edge.
   * - WE, DIN
     - in
     - Write enable and data, registered on the rising edge. Ignored until READY.
   * - READY
     - out
     - High once the calibration has ended. TRIM is then frozen until the next reset.
   * - Q
     - out
     - Read data, registered on the rising edge after the read.
   * - DOUT
     - out
     - The sense amplifier's decision, valid from the access phase through the next precharge (10 fF load).
   * - VDD, VDDSA, VSS
     - supply
     - Array and timing supply, sense amplifier supply, ground.

Between the logic and the read path run ROW[15:0] and CS[3:0] (one-hot), CAL, WR_EN, WR_DATA and
TRIM[5:0].

Operation
---------

Every request is registered on the rising edge of CLK. While CLK is high the bitlines are precharged and
equalized, and the sense amplifier is in reset with its decaps charging. The CLK fall ends the precharge and
starts a word-line pulse and a fixed delay chain to sense enable (SE). When SE rises, the decaps are dumped onto
the latch, and the input pair on BLM and BLBM tips it. The decision is held on DOUT by an SR latch through the
next precharge, and the logic registers it into Q on the next rising edge. A write fires the write driver for
a self-timed pulse that ends after the word line.

After reset release the logic raises CAL for seven cycles. CAL holds the equalizer on and the word lines off,
so the amplifier sees column 0's bitlines shorted at the read's common mode. The first decision sets the
trim's sign, and the next five set TRIM4 to TRIM0, one a cycle. READY then rises and the trim stays frozen.

.. figure:: read_tt.png

   The last write of the checkerboard and the first three reads, at tt on the schematic (``make plots``: a
   ``checkerboard`` run at tt, 25 December 2026, plotted by doc/plots/plot_read.py). SE rises 0.87 ns after
   the CLK fall; DOUT shows each decision, also the write's, through the next precharge. The word line stays
   open for 1.6 ns, so the read bitline falls almost to 0 V and the split at SE is far above 80 mV. A
   shorter word-line pulse would cut the bitline swing; it is open, and its saving is not measured.

Performance
-----------

Every figure below comes from the whole ``signoff run signoff/tuplatch.toml`` that the last ``.ci/run`` of
25 December 2026 made, on the schematic (no layout is extracted yet). Corners: tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ff_hot (1.32 V, 125 C), sf_cold (1.08 V, -40 C), fs_hot (1.32 V, 125 C).

.. list-table::
   :header-rows: 1
   :widths: 34 10 11 11 11 11 12

   * - Figure (bench)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - checkerboard errors, 64 writes and 64 reads (``checkerboard``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - smallest split at BLM/BLBM when SE rises, mV (``checkerboard``)
     - >= 80
     - 831.3
     - 482.3
     - 1070.4
     - 537.9
     - 1080.4
   * - residual offset after trim, worst of 16 samples, mV (``residual_offset``)
     - <= 5
     - 2.16
     - 2.69
     - 3.88
     - 1.16
     - 3.51
   * - trim range at TRIM +31 and -31, mV (``trim_range``)
     - >= 30
     - 57.4
     - 35.4
     - 94.4
     - 36.6
     - 91.1
   * - trim step, mV (``trim_range``)
     -
     - 1.85
     - 1.14
     - 3.04
     - 1.18
     - 2.94
   * - SE to DOUT, 80 mV, 10 fF, worst of six cases, ns (``sense_delay``)
     - <= 1.0
     - 0.569
     - 0.745
     - wrong decision
     - 0.612
     - wrong decision
   * - SE to DOUT, same latch fed from the rail, ns (``sense_delay``)
     -
     - 0.531
     - 0.708
     - none
     - 0.572
     - none
   * - decap voltage at SE over VDD (``sense_delay``)
     -
     - 0.980
     - 0.982
     - 0.974
     - 0.980
     - 0.978
   * - amplifier supply current in the last 0.55 ns before SE, uA (``sense_delay``)
     -
     - 0.51
     - 1.40
     - 0.44
     - 0.40
     - 0.82
   * - calibration cycles, reset release to READY (``calibration``)
     - <= 64
     - 7
     -
     -
     -
     -
   * - read energy per cycle, fJ; amplifier's share 66.5 fJ (``read_energy``)
     - <= 600
     - 591.7
     -
     -
     -
     -

At ff_hot and fs_hot the full trim code reaches 94.4 and 91.1 mV, more than the 80 mV split. ``sense_delay``
applies TRIM +31 and -31 to an amplifier with no offset, so with the data against the trim the amplifier
decides the wrong way and the run prints no delay; the four other cases there decide in 0.400 to 0.410 ns
(ff_hot) and 0.453 to 0.467 ns (fs_hot). The row stands in the pending list. In use the code reaches the end
of its range only against an offset of the same size. The split at the amplifier's inputs in ``sense_delay`` is
80.2 to 83.9 mV at SE.

The residual offset is met at every corner. Its stretch goal of 3 mV is missed at ff_hot and fs_hot (3 of the 80
samples above 3 mV, the worst 3.88 mV at ff_hot), where one trim step is about 3 mV. At tt the 16 samples'
codes lie between -9 and +9. After the calibration at tt the bench's own input bisection finds 0.096 mV
(``calibration``).

Run times
---------

Each bench's run time at tt, run alone with one ngspice thread (``signoff sim signoff/tuplatch.toml BENCH
--corner tt -j 1``, 25 December 2026, on the schematic):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bench
     - Run time at tt
     - What it simulates
   * - ``checkerboard``
     - 852 s
     - reset, calibration, 64 writes and 64 reads of the whole read path
   * - ``calibration``
     - 133 s
     - column and amplifier with the logic, reset to READY
   * - ``residual_offset``
     - 133 s a sample
     - one search, then the input bisected to 0.1 mV (16 samples a corner)
   * - ``sense_delay``
     - 186 s
     - six decisions of the product amplifier and six of the rail-fed variant
   * - ``read_energy``
     - 146 s
     - calibration, then 8 reads of mixed data
   * - ``trim_range``
     - 55 s
     - input bisected at TRIM +31, 0 and -31

The whole ``signoff run signoff/tuplatch.toml`` (every row bench at its corners and samples, 8 cores) took
2093 s in a run of 25 December 2026, and 3961 s inside the last ``.ci/run`` of that day in a clean clone, whose
whole run took 3974 s. The longest single run is the checkerboard at fs_hot: 1542 s on one ngspice thread
(``signoff sim ... --corner fs_hot -j 1``, beside one other single-thread run).
