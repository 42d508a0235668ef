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

Performance
-----------

PERFORMANCE_TABLE

Run times
---------

RUN_TIMES
