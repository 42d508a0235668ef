tuplatch datasheet
==================

tuplatch is a 64-bit SRAM read path on IHP SG13G2 (sg13_lv devices, 1.2 V nominal, 1.08 to 1.32 V, -40 to
125 C). A 16 by 4 array of 6T cells is read one bit a cycle through a 4:1 transmission-gate column mux into a
decap-assisted latch sense amplifier. A 6-bit sign-magnitude capacitive trim cancels the amplifier's offset,
and the control logic sets it by a successive-approximation search after every reset.

The sense amplifier is drawn (layout/sense_amp.py) and every row that includes it simulates its extracted
netlist. The other blocks are schematics with the kit's junctions and estimated wire loads. The control logic
(rtl/tuplatch_ctrl.sv) is synthesizable SystemVerilog, placed and routed by the kit's stock OpenROAD flow, and
a real-number SystemVerilog model of the read path (model/) stands in for the transistors where a record is
too long to simulate them.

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
     - The sense amplifier's decision (10 fF load). Pulled low as SE rises and high once the latch decides 1,
       then held from the end of the access through the next precharge.
   * - VDD, VDDT, VDDSA, VSS
     - supply
     - Column supply (array, word-line drivers, precharge, mux, write driver, common-mode step), timing block
       supply, sense amplifier supply, ground. The three supplies are separate pins so that the read energy can
       be split among them.

Between the logic and the read path run ROW[15:0] and CS[3:0] (one-hot), CAL, WR_EN, WR_DATA,
TRIM[5:0] and TRIMH.

Operation
---------

Every request is registered on the rising edge of CLK. While CLK is high the bitlines are precharged and
equalized, and the sense amplifier is in reset with its decaps charging. The CLK fall ends the precharge and
opens the addressed word line, and a fixed chain raises sense enable (SE) about 120 mV into the split at the
slowest corner. In a read the word line closes one or two gates after SE, so the bitlines stop near the split
that SE saw. When SE rises the decap charge switches open, SEB then connects the decaps to the latch, and the
input pair on BLM and BLBM tips it. The logic registers DOUT into Q on the next rising edge. A write holds the
word line open for a self-timed window and drives BLM and BLBM through the write driver until after the word
line closes.

DOUT is pulled low as SE rises, so a 0 is on DOUT one gate after SE, and it rises when the latch decides 1. A
latch that has not decided by the end of the access therefore reads 0, whatever the previous decision was, so
the amplifier has no hysteresis and the calibration cancels that small shift with the rest of the offset. For
an input within a fraction of a millivolt of the trip point at ss_cold the latch can resolve so late that DOUT
changes in the first 0.2 ns of the precharge, after the logic has sampled it.

After reset release the logic raises CAL for seven cycles. CAL holds the equalizer on and the word lines off, so
the amplifier sees column 0's bitlines shorted together. As PREB ends each precharge in calibration, a step
through two small capacitors lowers both sense nodes by about half a split, so the search runs near the common
mode of a nominal read. A read with a smaller split sits higher, where the trim's effect is larger. The first
decision sets the trim's sign, and the next five set TRIM4 to TRIM0, one a cycle. During those five the logic also
asserts TRIMH, which adds a half-size trim unit on the side opposite the trim. A bit is kept only while the offset
still exceeds the code less half a step, so the search ends at the code nearest the offset rather than the one
below it. READY then rises, TRIMH falls and the trim stays frozen.

.. figure:: read_tt.png

   The last write of the checkerboard and the first three reads, at tt with the extracted amplifier
   (``make plots``: a ``checkerboard`` run at tt, 26 December 2026, plotted by doc/plots/plot_read.py).

Timing
------

Times from the CLK fall, on the schematic with the amplifier extracted, from the read model's
characterisation (``model_agreement``) and ``sense_delay`` in the CI run of 26 December 2026:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Interval
     - tt
     - slowest
     - limit or budget
   * - CLK fall to word line 50%
     - 0.18 ns
     - 0.29 ns (ss_cold)
     - 0.35 ns
   * - CLK fall to SE 50%
     - 0.31 ns
     - 0.49 ns (ss_cold)
     - split of 80 mV or more at SE
   * - SE to DOUT, 80 mV, 10 fF
     - 0.378 ns
     - 0.548 ns (ss_cold)
     - 1.0 ns
   * - DOUT settled after the rising edge (2.5 ns + the two above)
     - 3.2 ns
     - 3.5 ns (ss_cold)
     - 4.7 ns (0.3 ns before the next edge)
   * - requests (A_ROW, A_COL, WE, DIN) after the rising edge
     - set by the bench
     - set by the bench
     - 1.0 ns, as the logic's flow times them
   * - logic outputs settled after the rising edge
     - timed by the flow
     - 1.01 ns (the flow's slow corner)
     - 1.2 ns, 1.3 ns ahead of the CLK fall

The logic's output budget is set by the calibration. A new trim code must switch the trim lines, and the
amplifier's D nodes must recover from the units' channel charge, before SE. With every output of the logic as late
as 1.6 ns at fs_hot, 1.7 ns at tt, 1.8 ns at ss_cold, 1.9 ns at sf_cold and 2.0 ns at ff_hot, the search ends at
the codes that it finds with the outputs at 0.2 ns, on parts that need codes near -8 and +8 (``calibration_late``
with its budget moved, extracted amplifier, 26 December 2026). ``calibration_late`` holds the outputs at 1.2 ns in
CI.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Mode
     - Entered
     - Behaviour
   * - reset
     - RST_N low
     - No word line opens, TRIM is 0, CAL and READY are low. SE still fires every cycle.
   * - calibration
     - RST_N released
     - CAL high for seven cycles: equalizer held on, word lines off, the sense nodes stepped down to a read's
       common mode, one decision a cycle sets TRIM. TRIMH is high for the last five, so the search rounds.
   * - normal
     - READY high
     - Requests are registered and served; TRIM is frozen until the next reset. Requests made before READY are
       ignored.

Sense amplifier
---------------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Part
     - Size (um)
     - Why
   * - input pair
     - 6/0.25, two fingers each
     - 1.5 um2 a side, near weak inversion, so the trim step follows kT/q more than the overdrive
   * - tail
     - 1/0.13
     - sets how fast the D nodes fall
   * - D-gated pull-downs
     - 1.2/0.26
     - their mismatch reaches the input divided only by stage 1's gain
   * - latch PMOS, NMOS
     - 1.8/0.2, 0.3/0.5
     - long, weak NMOS keep the latch regenerative at mid-rail at ss_cold
   * - decaps
     - cap_cmim 8 x 8
     - about 100 fF each, the latch's decision charge
   * - trim units
     - 0.19/0.34, 31 a side
     - 30 mV of reach at ss_cold with the inputs on the bitlines
   * - half units
     - 0.19/0.21, one a side
     - 0.48 to 0.49 of a unit's step at tt and ff_hot, because the channel is about 0.09 um shorter than drawn
   * - trim decode and line drivers
     - inverters 1.2/0.6, NOR 1.2 stacked and 0.3, line 1.2/0.8
     - a code that reaches the pins 1.2 ns after the rising edge switches the lines, and the D nodes recover, before
       SE

The layout places the input pair as a common centroid with dummies, the two trim arrays mirrored about the axis
as rows of unit fingers with dummies, with each half unit at the end of its array's bottom row, and the decaps
symmetrically. Q and QB carry 2.0 and 1.9 fF of wiring, DP and DN 11.0 fF, and INP and INN agree within
0.011 fF in total and within 0.01 fF in every coupling to a switching net (extraction of 26 December 2026). The
cell is 2508 um2. It passes the kit's DRC, LVS against cells/sense_amp.spice and the project's own measurement
of LU.b and the wide-metal spacing rules (``make rules``).

.. figure:: sense_amp_layout.png

   The sense amplifier's layout (``make layout-png``).

Performance
-----------

Every figure below comes from the whole ``signoff run signoff/tuplatch.toml`` of the ``.ci/run`` of 26 December
2026 on the design with the faster trim decode (commit 735b863), with the sense amplifier extracted from its
layout and the other blocks on the schematic. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V,
125 C), sf_cold (1.08 V, -40 C), fs_hot (1.32 V, 125 C).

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
     - 147.2
     - 124.7
     - 138.3
     - 96.7
     - 165.7
   * - SE to DOUT, 80 mV, 10 fF, worst of TRIM 0, +31 and -31, ns (``sense_delay``)
     - <= 1.0
     - 0.378
     - 0.548
     - 0.315
     - 0.444
     - 0.365
   * - residual offset after trim, worst of 16 samples, mV (``residual_offset``)
     - <= 5 (stretch 3)
     - 1.34
     - 1.60
     - 1.87
     - 1.14
     - 2.19
   * - residual offset with the logic's outputs at 1.2 ns, parts needing codes near -8 and +8, mV
       (``calibration_late``)
     - <= 5
     - 
     - 0.05
     - 
     - 0.38
     - 
   * - trim range at TRIM +31 and -31, stiff inputs, mV (``trim_range``)
     - >= 30
     - 62.1
     - 40.8
     - 94.7
     - 43.4
     - 89.8
   * - trim reach with the inputs on the bitlines, mV (``sense_delay``)
     - >= 30
     - 43.5
     - 32.0
     - 61.4
     - 34.4
     - 55.5
   * - calibration cycles, reset release to READY (``calibration``)
     - <= 64
     - 7
     - 
     - 
     - 
     - 
   * - read energy per cycle, fJ: timing block 209.8, column 78.5, amplifier 188.2 (``read_energy``)
     - <= 600 (own row 480)
     - 476.5
     - 
     - 
     - 
     - 
   * - model's SE to DOUT against the transistors', largest difference, % (``model_agreement``)
     - <= 15
     - 3.83
     - 4.46
     - 2.32
     - 3.69
     - 2.54

In ``sense_delay`` the 80 mV is applied from TRIM 0's zero and from the trip points of TRIM +31 and -31, as a
calibrated part reaches those codes only against an offset of its own; it lands between 79.0 and 80.4 mV past
its reference. The worst case is a 1, which DOUT shows once the latch has decided. A 0 is on DOUT shortly after
SE, when SE pulls it low. The same 80 mV from zero at TRIM +31 and -31, which no row reads, is decided correctly
at every corner (at most 0.57 ns), because the trim's reach with the inputs on the bitlines stays under 80 mV.

The trim's reach depends on how its inputs are driven. ``trim_range`` drives them from sources through 1 kOhm; on
the bitlines behind the mux the decision's common-mode kick lowers the input pair's overdrive and with it the trim
step, by about a fifth at ss_cold, so the reach that the calibration can use is the second row above. Bisected
about 60 mV below VDD, the residual offset meets its stretch goal of 3 mV at every corner (worst 2.19 mV at
fs_hot). At the higher common mode of a read with an 80 mV split the trim acts more strongly, so the code found in
calibration moves the trip point further there. Bisected 33 mV below VDD, higher than an 80 mV read's 40 mV, the
same 16 samples at ff_hot and fs_hot stay within 2.34 mV (a run of the residual bench with its common step cut
from 0.45 to 0.30 V, outside CI, 26 December 2026). Their codes lie between -5 and +3, and a part with a larger
code moves further. The residual bench bisects about 60 mV below VDD at every corner (58 to 63 mV), where a
nominal read's bitlines sit 41 mV below VDD at sf_cold and 78 mV at fs_hot, and the calibration's step puts them
57 to 73 mV below it.

The logic's rows, each run once: ``logic_bench`` 0 failures in 6974 checks, ``logic_reset`` 0 unknown outputs in
9346 checks, and ``logic_flow`` 0 violations with setup and hold slacks of 0.19 and 0.40 ns at the slow corner
and 0.73 and 0.17 ns at the fast corner. The slow corner's setup slack is that of CAL against the outputs' 1.2 ns.

Rows of the project's own:

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Figure (bench)
     - Limit
     - Worst, where
   * - untrimmed offset sigma over 16 samples, mV (``sa_offset``)
     - <= 9 at tt
     - 6.09 at tt; 5.54 at ss_cold and 5.56 at sf_cold (printed)
   * - split at SE for the weakest of 16 cells, mV (``cell_split``)
     - >= 80
     - 90.8 at sf_cold
   * - split at SE for a nominal cell, mV (``cell_split``)
     - <= 250
     - 175.5 at fs_hot
   * - read energy per cycle at tt, fJ (``read_energy``)
     - <= 480
     - 476.5
   * - trip point after a 1 against after a 0, mV (``sa_hysteresis``)
     - <= 0.5
     - 0.12 at ff_hot
   * - input-referred noise, an estimate from .noise, uV (``sa_noise``)
     - <= 1000
     - 305 at ff_hot
   * - offset the trim cancels with the inputs on the bitlines, mV (``sense_delay``)
     - >= 30
     - 32.0 at ss_cold
   * - write pulse end after the CLK fall at ss, 1.08 V, 125 C, ns (``timing_phases``)
     - <= 2.5
     - 2.21
   * - read SNM, mean less 3 sigma over 16 samples, mV (``cell_snm``)
     - >= 0
     - 140.5 at fs_hot (sigma 10.7), 142.9 at ff_hot (sigma 10.8)
   * - read SNM, mean less 5.7 sigma (goals), mV
     - >= 0
     - 111.7 at fs_hot, 113.8 at ff_hot
   * - share of the write pulse left after the cell flips, mean less 3 sigma, % (``cell_write``)
     - >= 30
     - 57.3 at sf_cold (sigma 1.23), 0 write errors
   * - the same, mean less 5.7 sigma (goal), %
     - >= 30
     - 54.0
   * - read disturb: cells flipped, and margin to the trip point, mV (``cell_disturb``)
     - 0, >= 0
     - 0 flips; 326.3 worst, 317.1 mean less 3 sigma, 289.2 mean less 5.7 sigma (goal), all at fs_hot
   * - the model's split at SE, nominal cell, mV (``model_agreement``)
     - >= 80
     - 125.3 at sf_cold
   * - the model's SE to DOUT, 80 mV, worst of TRIM 0, +31 and -31, ns (``model_agreement``)
     - <= 1.0
     - 0.542 at ss_cold

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an
estimate from ``.noise``. It repeats the amplifier's first stage with its sizes, biases it as early in a
decision, and integrates its input-referred density (4.5 to 6.1 nV per root Hz) over the bandwidth of a 0.2 ns
integration. A sigma of at most 0.31 mV is small beside the 5 mV residual budget.

The untrimmed sigma over 16 samples moves by about a fifth from one set of draws to another, because each change
of the extracted netlist draws the devices in another order. Three layouts of 25 and 26 December 2026 that
differed only in wiring and in the trim units' width gave 5.6, 8.1 and 9.0 mV. The latch PMOS then went from
1.2/0.13 to 1.8/0.2 um, which took its share from about 4.4 to 3.0 mV, and the row read 8.0 mV. With the half
units and the new buffer of TRIMH every device was drawn afresh again (5.79 mV), and once more with the faster
trim decode, and the row reads 6.09 mV.

The cell's rows hold each margin at its mean less 5.7 sigma, through a row on the mean less 3 sigma and a goal
that takes 2.7 sigma more from the row on sigma. We want a 64-bit block to lose at most 1 ppm to read stability
and write together, 0.5 ppm to each, which is 7.8e-9 a cell or 5.65 sigma of a one-sided normal tail. A sigma
from 16 samples is itself uncertain by about 18%, and the normal tail is taken on trust out to 5.7 sigma, which is
optimistic for a write time that skews slow. The kit's mismatch model draws an independent threshold and current
factor for each device, scaled by its area. It has no layout-dependent stress or well-proximity shift, which a
dense cell drawn with logic rules will see, no narrow-width or line-edge variation beyond fixed offsets, no random
telegraph noise (one trap moves a 0.15/0.13 um pull-up by several mV) and no ageing, where NBTI on the pull-up
that holds a 1 for years erodes the read SNM and the write margin on one side. The cell is on the schematic until
the column is drawn. Read disturb is worst at fs_hot: ff_hot gives a bump about 14 mV higher, but a trip point
about 35 mV higher too.

Decaps against the rail
-----------------------

``make railfed`` runs the same amplifier with its latch fed from the rail (decap charge switches held on) on the
``sense_delay`` procedure at tt on the schematic (both decks include the same stimulus and measurement): 0.349 ns
from SE to DOUT, against 0.357 ns for the product amplifier on the schematic (``signoff sim ... sense_delay
--corner tt --schematic``) and 0.385 ns extracted, all three runs of 26 December 2026. The decaps keep the
decision's charge off the supply, which is their purpose; they do not make the latch faster.

Trim transfer
-------------

.. figure:: trim_transfer.png

   Trip point against trim code, sense amplifier alone with stiff inputs, extracted, tt (``make
   trim-transfer``: a ``trim_transfer`` run of 26 December 2026 on the design with the faster trim decode,
   699 s of CPU).

The trip point moves by 2.00 mV a code on average on either side at tt. The steps are not equal: about 2.31 mV a
code up to magnitude 15 and 1.87 mV above, because the 16-unit group moves the trip point by only about 14.6 steps
of the lower bits, and the steps near code 0 are 2.5 to 2.9 mV. The transfer is compressive at every corner: at
ff_hot the steps near code 0 are 3.6 to 4.3 mV against a mean of 3.13 mV (a run of the design before the half
units), and with the inputs on the bitlines about 4.4 mV against 2.26 mV. A truncating search leaves up to one
such local step, and the rounding search half of it. At the carry from 15 to 16 the trip point steps back, by
0.85 mV on the positive side and 0.84 mV on the negative side. The step back is an overlap, which the search
tolerates: it still ends within one forward step of the offset, and the transistor rows of the residual offset
include it. The design notes give its cause and why the drivers stay as they are.

Read model
----------

model/tuplatch_model.sv is a real-number SystemVerilog model of the read path, written as its equations. The
parameters are data, one file a corner in model/params, fitted to transistor runs of that corner:

- A read's bitline split grows at I_cell / C_BL from the word line's 50% point and is sampled when SE rises:
  split = I_cell / C_BL x (t_SE - t_WL). In calibration, or with no row selected, the input is zero.
- The amplifier decides sign(V_in - V_os + V_trim(code)), with V_trim(code) = -code x LSB of the code's side, so
  a positive code raises the trip point. While TRIMH is high the half unit adds half a step of the other side
  against the code (V_trim + LSB_neg / 2 for a positive sign, V_trim - LSB_pos / 2 for a negative one).
- A 1 reaches DOUT t0 + t0_code x abs(code) + tau x ln(V_swing / abs(V_eff)) after SE; a 0 reaches it when SE
  pulls DOUT low, with its own t0 and terms. DOUT holds until the next SE.

``model_agreement`` (tuplatch/model_agreement.py, a command bench) characterises each corner on column 0 with
its timing and the extracted amplifier, through the sense-delay bench's own stimulus (benches/sense_cases.inc).
It bisects the trip point at TRIM 0, +31 and -31, times both decisions at 20, 40, 160 and 320 mV past the trip
point at TRIM 0 and at 40 and 160 mV at TRIM +31 and -31, and measures the clock-to-word-line and clock-to-SE
times, a cell's read current and the bitline capacitance that the bench's sink discharges. It fits the model
by least squares, runs the model in Icarus on the inputs of the sense-delay row's cases (80 mV from zero at
TRIM 0, from the trip point at +31 and -31), simulates the transistors on the same cases in the same run and
prints the largest relative difference as ``delay_error_pct``. The trim's steps come from the same trip points,
so at TRIM +31 and -31 the comparison is one of the delay law alone. Parameters fitted by ``make model-params``
(``model_sweep`` at the five corners, 26 December 2026):

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - t_WL, t_SE (ns)
     - 0.184, 0.313
     - 0.295, 0.494
     - 0.135, 0.232
     - 0.236, 0.389
     - 0.165, 0.285
   * - I_cell (uA), C_BL (fF)
     - 73.8, 58.3
     - 40.2, 55.9
     - 101.9, 59.7
     - 45.5, 55.6
     - 94.3, 60.7
   * - V_os (mV)
     - 0.34
     - 0.58
     - 0.33
     - 0.20
     - 0.34
   * - LSB positive, negative (mV)
     - 1.39, 1.40
     - 1.05, 1.05
     - 1.98, 2.02
     - 1.12, 1.13
     - 1.80, 1.85
   * - t0, tau of a 1 (ps)
     - 270, 34.5
     - 436, 39.8
     - 195, 35.2
     - 340, 33.6
     - 238, 39.0
   * - t0 of a 0 (ps)
     - 81.3
     - 134.7
     - 59.5
     - 116.1
     - 66.3
   * - delay of a 1 per unit code (ps)
     - 0.34
     - 0.07
     - 0.64
     - 0.30
     - 0.57
   * - model's split at SE (mV)
     - 163
     - 144
     - 165
     - 125
     - 186

.. figure:: delay_split.png

   SE to DOUT against the split at TRIM 0, transistors (points) and the model (lines), five corners (``make
   model-params``, 26 December 2026; the amplifier extracted, the column on the schematic).

The model follows the transistors within 4.5% on the row's cases at every corner (CI run of 26 December 2026).
Away from 80 mV it is less close: the logarithm is straight, while the latch is slower than it at 10 mV (0.72
against 0.63 ns at ss_cold) and saturates above 200 mV. The trim is linear on each side, so the model leaves out
the step back at the carry and the larger local step near code 0. Its split at SE is 6 to 13% above the
transistors' (``cell_split``: 110.9 mV at sf_cold against the model's 125 mV, 175.5 mV at fs_hot against
187 mV), because it takes the cell's current with the word line and the bitline at the full supply. The model's split and delay are rows of the project's own at every corner, so
that a change of the circuits that moves them beyond the specification's limits is seen in the model too.

Calibration in the model
------------------------

``make records`` calibrates the model with the logic (tuplatch_ctrl, Icarus) against 2,000 drawn offsets a corner,
with the committed parameters, and records the residual, the magnitude of V_eff at zero input, and the codes. With
the design's sigma of 8 mV no draw reaches the ends of the trim range; a second set with 16 mV does.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - worst, 8 mV
     - above 3 mV
     - worst, 16 mV
     - above 5 mV
     - above 3 mV
     - codes at +/-31
   * - tt
     - 0.70
     - 0
     - 15.13
     - 5
     - 7
     - 7, 10
   * - ss_cold
     - 0.52
     - 0
     - 25.83
     - 33
     - 44
     - 38, 44
   * - ff_hot
     - 1.03
     - 0
     - 1.03
     - 0
     - 0
     - 0, 0
   * - sf_cold
     - 0.56
     - 0
     - 23.53
     - 22
     - 33
     - 28, 29
   * - fs_hot
     - 0.95
     - 0
     - 2.39
     - 0
     - 0
     - 1, 0

Residuals are in mV and counts of 2,000 (``make records`` of 26 December 2026, with the search rounding and the
parameters fitted again). With 8 mV every residual lies within about half a step of the trim. The misses of
the 16 mV set are offsets beyond the trim's reach, most of them at the slow corners (33 mV at ss_cold in the model),
where the code saturates at +31 or -31 as it should. The model's trim is linear, so it leaves out what the
transistor row adds: a local step near code 0 that is larger than the average, the change of the trim's effect
between calibration and read, the carry and noise.

.. figure:: residual_model.png

   Residual offset after calibration in the model, 2,000 draws a corner, sigma 8 mV (``make records``,
   26 December 2026).

Logic
-----

tuplatch_ctrl registers the requests, decodes ROW and CS one-hot and runs the calibration: the sign at TRIM 0,
then TRIM4 to TRIM0, one decision a cycle, keeping a unit while the decision keeps its sign. Three benches
check it, all in CI:

- ``logic_bench`` (benches/logic/tb_logic.sv, Icarus) runs the logic against the read model with the typical
  parameters: checkerboard and inverse, a March C- over the 64 cells, calibration against 40 drawn offsets and
  the ends of the trim range (the code must saturate with the right sign), resets at 32 points of a
  calibration, a read in the first cycle after READY, and writes and reads requested before READY. It prints
  the number of checks and failures, and a bench with no checks fails.
- ``logic_reset`` (benches/logic/tb_reset.sv) drives every input unknown and then random during and after
  reset and counts the output bits ever unknown from one step after reset asserts.
- ``logic_flow`` (flow/logic_flow.py) runs the stock OpenROAD-flow-scripts flow on ihp-sg13g2 at 200 MHz, in a
  100 um core inside a 140 um die, repairing at the slow and fast Liberty corners together with a 0.1 ns hold
  margin and clock-tree clusters of 8 (the Liberty fanout limit). The routed design is then timed in one
  OpenROAD session a corner, with only that corner's Liberty, the flow's extracted parasitics and a 5% derate
  (0.95 early, 1.05 late). ``violations`` adds the router's DRC markers and the antenna violations of the final
  database to the slew, capacitance and fanout violations at both corners.

Planted faults
--------------

Each fault is a patch that the sign-off applies to a copy of the project, and each must turn a passing row into
a failing one:

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Patch (tests/faults)
     - Slip
     - Row that must fail
   * - pass_gate_long.patch
     - the cell's Q-side pass gate entered 1.3 um long instead of 0.13 um
     - ``model_bitline_split_sf_cold`` (the model's split at SE at sf_cold)
   * - write_window_long.patch
     - the write window built of five long stages instead of three
     - ``write_end_slow_hot``
   * - trim_sign_inverted.patch
     - the search takes the trim's sign from the inverted first decision
     - ``logic_bench``
   * - trim_gate_open.patch (sense_amp configuration)
     - the via between the trim units' gates and the D line left out of the layout
     - LVS

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of the specification's ranges that the
five corners leave out (outside CI; the run of 26 December 2026 on the design with the faster trim decode, the
amplifier extracted from its layout, the other blocks on the schematic; 14.7 min on two cores beside other
work). Every block worked at every crossing. An earlier run, before the write window was shortened, found one
case that missed a block requirement, and it was mended: at ss process, 1.08 V and 125 C the write pulse ended
2.66 ns after the CLK fall, after CLK rose. The write window is now three long stages instead of five, and the
case is the row ``write_end_slow_hot``, 2.21 ns in this run (``timing_phases`` runs at 125 C at every crossing
for that row).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Crossing
     - read current, uA
     - read SNM, mV
     - write time, ns
     - precharge, ns
     - trim range, mV
     - dead band, mV
   * - ss, 1.32 V, -40 C
     - 84.6
     - 288
     - 0.101
     - 0.72
     - 57.9
     - 0
   * - ss, 1.08 V, 125 C
     - 39.0
     - 211
     - 0.219
     - 1.12
     - 54.8
     - 0.039
   * - ff, 1.08 V, 125 C
     - 60.4
     - 173
     - 0.130
     - 0.72
     - 70.5
     - 0.039
   * - ff, 1.32 V, -40 C
     - 122.3
     - 251
     - 0.063
     - 0.50
     - 73.4
     - 0.039
   * - tt, res and cap wcs
     - 73.8
     - 237
     - 0.111
     - 0.75
     - 61.9
     - 0
   * - tt, res and cap bcs
     - 73.8
     - 237
     - 0.111
     - 0.75
     - 62.1
     - 0.039
   * - ss, -40 C, cap bcs
     - 40.2
     - 248
     - 0.224
     - 1.00
     - 40.8
     - 0.039
   * - ff, 125 C, cap wcs
     - 101.9
     - 184
     - 0.078
     - 0.59
     - 93.5
     - 0.078

Read current, read SNM, write time and precharge come from ``cell_read``, ``cell_snm``, ``write`` and
``precharge`` (restore of BLM after a written 0, now with pull-ups of half the former width). No read flipped a
cell (``cell_disturb``, at least 337 mV of disturb margin), the word line rose in at most 79 ps (``wl``), and the
read's word line ended at least 19.7 ps after SE (``timing_phases``, ff at 1.32 V and -40 C).

The cell's margins under mismatch are rows of their own (see below).

CPU time
--------

``.ci/run`` prints its own CPU time at its end, user and system of its shell and of everything that the shell
waited for, and every simulation run prints its own (``cpu_s``, from the process's clock ticks, and for a command
bench its own and its children's), which ``python3 -m tuplatch.cpu_report`` sums by bench. The run of
26 December 2026 on commit 735b863, eight runs at a time on eight cores with nothing else running:

.. list-table::
   :header-rows: 1
   :widths: 26 8 12 54

   * - Bench
     - Runs
     - CPU, s
     - What it simulates
   * - ``sa_alone``
     - 5
     - 130
     - the amplifier alone, SE to DOUT at 80 mV (signoff/sense_amp.toml)
   * - ``residual_offset``
     - 80
     - 5319
     - one search after reset, then the input bisected from READY (16 samples a corner)
   * - ``checkerboard``
     - 5
     - 2619
     - reset, calibration, 64 writes and 64 reads of the whole read path
   * - ``model_agreement``
     - 5
     - 1076
     - the model's characterisation (trip points at TRIM 0, +31 and -31, 22 decisions), then the model in Icarus
   * - ``sa_offset``
     - 48
     - 740
     - the amplifier's untrimmed offset, 16 samples at three corners
   * - ``cell_split``
     - 37
     - 628
     - a column read through the real timing, 16 samples at two corners
   * - ``sense_delay``
     - 5
     - 422
     - trip points at TRIM +31 and -31, then ten decisions
   * - ``calibration_late``
     - 4
     - 334
     - the calibration bench with the logic's outputs at 1.2 ns, on two parts at two corners
   * - ``cell_write``
     - 16
     - 303
     - a cell written to 1 and back to 0 through the timing block's pulse, 16 samples
   * - ``sa_hysteresis``
     - 5
     - 247
     - trip point after a 1 and after a 0
   * - ``trim_range``
     - 5
     - 215
     - input bisected at TRIM +31, 0 and -31
   * - ``cell_disturb``
     - 16
     - 211
     - a read of a row with a 1.5 ns word line, then the trip point of the bumped node, 16 samples
   * - ``read_energy``
     - 1
     - 129
     - calibration, then 8 reads of mixed data
   * - ``logic_flow``
     - 1
     - 87
     - the logic through the stock flow, then timed at the slow and fast corners
   * - ``calibration``
     - 1
     - 80
     - column and amplifier with the logic, reset to READY
   * - ``timing_phases``
     - 1
     - 24
     - the timing block's edges at slow process, 1.08 V and 125 C
   * - ``cell_snm``
     - 32
     - 18
     - the cell's butterfly curves in hold and read, 16 samples at two corners
   * - ``sa_noise``
     - 5
     - 1
     - the noise estimate from .noise
   * - ``logic_reset``
     - 1
     - 1
     - the logic's reset test in Icarus
   * - ``logic_bench``
     - 1
     - 0
     - the logic's bench around the model in Icarus
   * - planted fault, ``model_agreement``
     - 1
     - 183
     - the faulted row (sf_cold alone) on a patched copy
   * - planted fault, ``timing_phases``
     - 1
     - 28
     - the faulted row on a patched copy
   * - planted fault, ``logic_bench``
     - 1
     - 1
     - the faulted row on a patched copy

The runs add up to 12,665 s for ``signoff/tuplatch.toml`` and 130 s for ``signoff/sense_amp.toml``. The shell
measured 12,888 s for the whole ``.ci/run`` in 31 minutes of wall time: 25 s for the set-up, build and tests,
154 s more for the sense amplifier's configuration (DRC, LVS, extraction, its row and fault) and the rest for
``signoff/tuplatch.toml``. That is over the 10,000 s budget, and the list of open items (signoff/pending) carries
it.

The machine of that run is much slower than the one on which the design before the faster trim decode measured
9,350 to 9,784 s. Its ``calibration`` run at tt, 50 s in that CI run, took 67 and 72 s here, and side by side on
this machine the two designs took 67 and 68 s for it, 467 and 482 s for a ``checkerboard`` run and 199 and 201 s
for a ``model_agreement`` run at tt (the earlier design first). The late-output row adds 334 s, and aiming the
planted pass-gate fault at one corner saves four of the five characterisations that it reran (about 860 s here),
so the earlier design would measure about 13,100 s on this machine. The figure also moves with the machine's load:
a whole run of commit 7ea9491, which differs only by 5 ps in the late-output bench, measured 10,943 s while record
runs shared the machine for its first twelve minutes. On two cores the sign-off would take about 12,888 / 2 s, or
107 minutes, and the longest single run is a ``checkerboard`` run of about 550 s.