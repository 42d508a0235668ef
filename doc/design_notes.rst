Design notes
============

Each note below is a failure met while the read path was designed, with its cause and the fix that is in the
design now. Figures name the bench and corner that gave them, and come from schematic runs unless a note says
otherwise. Some come from a scratch testbench of the sense amplifier alone (inputs behind 2 kOhm and 20 fF,
enable edges of 40 ps, 10 fF on DOUT), which is not part of the project; those notes say so.

Column mux too slow for the split
---------------------------------

The first mux had equal small NMOS and PMOS pass gates. A read sits within 100 mV of VDD, where the NMOS is
nearly off, so the PMOS alone carried the split to BLM/BLBM and the mux resistance times the sense-node
capacitance came to 26.7 ps at tt (``cell_load``). BLM then lagged BL by a good part of the split when SE rose.
The PMOS is now 4 um in two fingers with the drain shared on the sense node, which halves the junctions that
the four columns hang on BLM and BLBM. The time constant fell to 11.6 ps. The NMOS only completes a write to
0 V and stays small.

Calibration input absorbed by the precharge
-------------------------------------------

The residual-offset bench injects its test input with a coupled step on both bitlines. The first version
stepped at the CLK fall, while PREB was still low, so the precharge pulled the bitlines back and the amplifier
saw no input. The step now comes 0.25 ns after the CLK fall, once PREB has risen (0.18 ns at tt,
``timing_phases``).

Checkerboard writes only tipped balanced cells
----------------------------------------------

Without initial conditions, ngspice's operating point leaves identical symmetric cells balanced at mid-supply,
and a write too weak to overwrite stored data still tips them the right way. The checkerboard bench now starts
every cell in the complement of the pattern (initial conditions from ``tuplatch.pattern``), so each of the 64
writes must flip a cell against its pull-up.

Write enable during calibration
-------------------------------

With WE taken straight from the pins, a user holding WE high before READY fired the write driver in every
calibration cycle against the equalizer, and the search nulled that false input. The logic now registers
``wr_en`` and ``wr_data``, holds ``wr_en`` low until READY, and the timing block and write driver see only those.
The calibration bench holds WE high with toggling data through the whole search.

Word line late at ss_cold
-------------------------

The word line rises 0.27 ns after the CLK fall at tt but 0.43 ns at ss_cold (``timing_phases``), against the
0.35 ns that the timing plan allows. The chain's long-channel stages and the NAND3 that gates WLEN are the
cause. SE is set from the CLK fall on its own chain, so a late word line costs split at SE, which the
checkerboard's ``split_min_mv`` shows at each corner. The timing block now gates the word line with a NAND2
of the clock and a window signal, driven from a wider clock inverter, and the word line rises 0.343 ns after the
CLK fall at ss_cold (``timing_phases``).

Common-mode kickback on the bitlines
------------------------------------

When SE rises, the input pair's sources fall with the tail and couple through the gate capacitance onto the
floating bitlines. Both inputs drop by about 200 mV within 0.7 ns of SE at tt (``sense_delay``). The drop is
common to both sides and comes after the decision has started, so reads stay correct, but it costs precharge
energy, and it lowers the input pair's overdrive during the decision, which shrinks the trim's reach on the
bitlines (see below). The read's word line now closes right after SE, so the kick no longer adds to a large
bitline swing.

Decaps slower than the rail
---------------------------

In the first cut the decaps held 0.98 VDD at SE at tt, and the decap-fed latch decided 0.57 ns after SE in the
worst case against 0.53 ns for the same latch fed from the rail (``sense_delay``). The decaps keep the decision's
charge off the supply, which is their purpose, but they do not make the latch faster. The comparison now runs
outside CI (``make railfed``): 0.349 ns fed from the rail against 0.357 ns for the product, both on the
schematic at tt (run of 26 December 2026), and ``sense_delay`` prints the decap voltage at SE at every corner.

ngspice control-language traps
------------------------------

Two traps cost bench runs. In a ``.control`` block, ``>`` and ``<`` inside an expression are taken as
redirection in some contexts, so comparisons use ``gt`` and ``lt``. Vectors made after a ``tran`` belong to
that run's plot and vanish from view after the next ``tran``, so a search loop declares every vector that it
carries from run to run before the first run, where they live in the constant plot.

Operating point lost at ss_cold
-------------------------------

At ss_cold the operating point of the whole column and of the read path did not converge ("Transient op failed,
timestep too small") in ``calibration``, ``residual_offset`` (15 of 16 samples), ``checkerboard`` and
``sense_delay``. Nodes that sit behind off transistors at -40 C (the cells' internal nodes held by initial
conditions, the trim units behind their off switches, the amplifier's stacked internal nodes) have almost no
conductance to anything, and the Newton iteration failed on them. ``rshunt=1e12`` (1 TOhm from each node to
ground) cured ``calibration`` but left one of the 16 ``residual_offset`` samples failing. Every deck now sets
``rshunt=1e11``, 100 GOhm a node: at most 13 pA at 1.32 V, which moves a floating 8 fF bitline by less than
10 uV in a 5 ns access and acts equally on both sides of the amplifier. With it the operating point of all 16
samples at ss_cold converged (a 0.2 ns run of each sample's deck). The sense amplifier's output latch also
starts set by an initial condition in ``sense_delay``, whose operating point failed at ss_cold without it.

In the whole sign-off run of 25 December 2026 three ``residual_offset`` samples at sf_cold (4, 6 and 14) still
converged only by ngspice's transient fallback after gmin and source stepping failed. The calibration deck now
also starts the amplifier in its reset state (D nodes at VDD, Q and QB low, as SE low holds them), and an
operating-point run (0.1 ns) of each of the 80 samples' decks converged by gmin or source stepping, with no
transient fallback.

Trim reach beyond the split at the hot corners
----------------------------------------------

The trim unit was sized at the weakest corner (``trim_range`` gives 35.5 mV at ss_cold and 36.7 mV at sf_cold),
and the trim's effect scales with the input pair's overdrive, so at ff_hot and fs_hot the full code reached
94.4 mV and 91.1 mV (``trim_range``, whole run). That is more than the 80 mV split. ``sense_delay`` applied
TRIM +31 and -31 to a null-offset amplifier, so with the data against the trim the effective input changed sign
and the amplifier decided the wrong way; the bench then printed no delay. In use the code only reaches the end of
its range against an offset of the same size. The bench now bisects the trip point of TRIM +31 and -31 and
applies the 80 mV from there, and still prints the cases from zero under a name of their own. With the inputs on
the bitlines the trim's full reach is now 34 to 70 mV over the corners, so those cases also decide correctly.

Stage 2 set the untrimmed offset
--------------------------------

The first cut's amplifier had an untrimmed offset sigma of 11.2 mV over 16 samples at tt (``sa_offset``),
against the 8 mV that the pair was sized for. With mismatch drawn on chosen devices only (the scratch
testbench, 16 samples at tt), the D-gated pull-downs gave 6.6 mV on their own and the pair 4.9 mV. Those
pull-downs were 0.6/0.13 um, about 14 mV of threshold sigma each, and reach the input divided by stage 1's
gain at the moment they release, which is only two to three. They are now 1.2/0.26 um (3.5 mV alone), and the
pair is 6/0.25 um in two fingers, 1.5 um2 a side.

Note that a sigma taken from 16 samples moves by about 20% from one set of draws to another. Nearly the same
circuit gave 7.9 mV with the pair as one finger and 5.8 mV as two, because the kit's model takes another path
for an even finger count and so draws every device in a different order, and three drawn versions that differed
only in wiring and trim units gave 5.6, 8.1 and 9.0 mV on the extracted netlist, the last above the 9 mV row of
the project's own. The latch PMOS, at 1.2/0.13 um the largest share left (4.4 mV alone in the scratch
testbench), became 1.8/0.2 um (3.0 mV), and ``sa_offset`` gives 8.0 mV at tt on the extracted amplifier.

Output path of four gates
-------------------------

The first cut took Q through an inverter into a NAND latch and then an output inverter, which is three gates
for a 0 and four for a 1. With the latch resolved 0.28 ns after SE at ss_cold, DOUT followed only 0.38 ns later
(scratch testbench). Q and QB now drive one inverter each, and those inverters drive DOUT and its mirror QLB
directly, with a second inverter for the pull-down side. A weak keeper holds both through reset. SE to DOUT
on the scratch testbench fell from 0.66 to 0.46 ns at ss_cold.

Trim decode with unequal line drivers
-------------------------------------

A NAND2 per trim line saved twelve inverters, but it held an off line through one PMOS on one side and two on
the other, and sank the charge of enabled units through a two-high stack. That gave a systematic offset of 2
to 3 mV at tt and ff_hot and cut the trim's reach at ss_cold by a quarter (scratch testbench). The decode is
back to a NOR and an inverter per line, so every line is held by one device of the same size in either state,
and the inverter's NMOS, which sinks the enabled units' charge, is now 0.8 um.

Dead band of an undecided latch at ss_cold
------------------------------------------

Near its trip point the latch comes to rest with Q and QB at mid-rail. At ss_cold, 1.08 V and -40 C, both
devices barely conduct there, so it regenerates with a time constant near 1 ns. With DOUT held by a latch of
its own, a decision that had not resolved when CLK rose left DOUT at its last value, so inputs within a band
around the trip point repeated the last decision. With a strong latch (PMOS 2/0.16 um, NMOS 0.4/0.13 um) that
band was 7.1 mV wide at ss_cold in a 1.6 ns access (``sa_hysteresis``), enough to spoil the calibration's last
steps and the residual bisection. A stronger tail or larger latch devices made it wider, because they bring Q
and QB to mid-rail sooner with less of the input's imbalance, and so did capacitance on Q and QB: the first
drawn amplifier, with 6 fF of wiring on each, gave 9.8 mV (``sa_hysteresis`` on the extracted netlist).

Two changes removed it. Long, weak latch NMOS (0.3/0.5 um) hold the resting point higher, where the PMOS
still regenerate. And DOUT no longer holds through the access: it is pulled low as SE rises and pulled high
once Q wins, and a keeper holds it only while SE is low. An undecided latch then reads 0 whatever came before,
which shifts the trip point (0.3 mV at ss_cold on the schematic) but does not depend on the last decision, so
the trim cancels it. The first version of that output stage drove DOUT from the inverter on Q, and the edge of
DOUT falling at SE coupled back through that inverter into the deciding latch: the trip point after a 1 lay
4.2 mV below that after a 0 at ff_hot and 5.3 mV at fs_hot (``sa_hysteresis``). Three inverters now stand
between Q and the driver, with the same loads on QB's side, and ``sa_hysteresis`` gives no difference between
the two trip points at any corner on the schematic.

Read energy of the timing block
-------------------------------

With the read's word line ended right after SE, the bitlines stopped costing much, but ``read_energy`` still
gave 584 fJ at tt on the schematic against the 600 fJ limit, and extraction adds to the amplifier's share.
Splitting the supplies in a scratch copy of the bench showed the timing block at 353 fJ a read, six times its
budget, and 122 fJ of it in the word-line enable: WLEN reaches sixteen NAND inputs every cycle through a driver
sized for speed. The WLEN driver, its NAND and the clock inverter were made smaller, and the word-line drivers'
WLEN devices too, as far as the 0.35 ns from the CLK fall to the word line at ss_cold allows (0.343 ns in
``timing_phases``). The timing block fell to 300 fJ.

Inputs drawn unlike each other
------------------------------

The first drawn amplifier coupled SE onto INN with 0.53 fF and onto INP with almost none, and INP had 2 fF more
to ground. SE's edge therefore kicked one input at the start of every decision, by about 6 mV at tt, and how
much of that kick the amplifier felt depended on what drove its inputs: the equalized bitlines of the
calibration bled it off, a read's did not. The residual offset after trim came to 6.2 mV at ff_hot
(``residual_offset``, extracted). The inputs now run on a channel of their own between VSS shields, drawn alike
to within 0.01 fF in total and in every coupling to a switching net, and the tail takes SE from above. The
benches also take the input as SE starts to rise (10% of VDD), before its edge, and the worst residual fell to
4.1 mV at ff_hot.

Trim reach on the bitlines
--------------------------

``trim_range`` drives the amplifier's inputs from sources through 1 kOhm and gave 37 mV at ss_cold with trim
units of 0.15/0.34 um. With the inputs on the bitlines behind the mux, the trip points at TRIM +31 and -31 lay
only 28.4 and 27.3 mV from zero at ss_cold (``sense_delay``): the decision's common-mode kick pulls the floating
inputs down by about 200 mV, the pair's overdrive falls, and the trim step with it. The units are now
0.19/0.34 um, which gives 34.0 mV at ss_cold on the bitlines and 42.0 mV in ``trim_range``, and the reach on
the bitlines is a row of the project's own (``trim_reach_column``).

Latch header opened before the decap switches closed
----------------------------------------------------

SEB, generated ahead of SE, opened the latch headers one gate before SE closed the decap charge switches, so for
that gate the rail fed the latch through both while the D-gated pull-downs still held Q and QB low. The decaps
were down to 0.944 VDD at SE at ff_hot and the read cost about 13 fJ more. A first fix made SEB fall a gate after
SE rose and rise a gate before it fell, with two NAND gates and two inverters, but those cost 60 fJ a read in
the timing block, more than they saved, and read energy rose to 620 fJ with the extracted amplifier. SEB is now
simply SE inverted once more: the headers open a gate after the switches close, and as SE falls the D nodes take
longer than a gate to pull Q and QB down again, so no current flows then either. Read energy is 583 fJ and the
decaps hold VDD at SE (``sense_delay``).

Late decisions seen after the cycle
-----------------------------------

An input within a fraction of a millivolt of the trip point can leave the latch deciding so late that DOUT still
moves in the first 0.2 ns after CLK rises, while SE falls and before the keeper settles. ``sense_delay`` took
such a change for a failed decision of the next case, because DOUT already held that case's data when SE rose,
and printed no delay at ss_cold. The bench now repeats a case that starts from the wrong DOUT. The logic samples
DOUT on the rising edge, before such a change, so a read is not affected.

Sense enable early after the amplifier's inputs grew
----------------------------------------------------

The inputs' shields added about 1.7 fF to each input, and SEB no longer loads the SE chain's last gate, so SE
came about 25 ps earlier while the split grew more slowly. The nominal split at sf_cold fell to 84 mV
(``cell_split``). The chain's MOS capacitor, which sets the delay of its slow stage, went from 0.18 to 0.5 um
wide, for 121 mV nominal at sf_cold and 99.6 mV for the weakest of 16 samples.

Write pulse past the clock edge at slow and hot
-----------------------------------------------

``make crossings`` ran the timing block at ss process, 1.08 V and 125 C, a crossing that the five corners leave
out. Its five long-channel stages are slowest there, and the write pulse ended 2.66 ns after the CLK fall,
after CLK rose. The write window is now three stages, which still holds the word line for 1.0 ns at sf_cold,
more than four times the write time, and the pulse ends at 2.22 ns there. The case is the row
``write_end_slow_hot``.

Rail-fed comparison on an old procedure
---------------------------------------

The rail-fed deck began as a copy of the sense-delay bench, and it kept that bench's old procedure when the
bench moved on: the split taken at SE's 50% point instead of 10%, bisection refined only from 40 mV, and no
repeat of a case that starts with DOUT already at its data. Its 0.353 ns was therefore not measured as the
product's 0.357 ns was. Both decks now include one file of stimulus and measurement
(benches/sense_cases.inc) and differ only in the column they instantiate; the rail-fed figure on the
shared procedure is 0.349 ns, and the product's figures are unchanged (0.385 ns extracted at tt).

Noise bench on the old input pair
---------------------------------

The noise estimate repeats the amplifier's first stage, because ngspice's ``.noise`` needs an operating point
that the amplifier does not have while it decides. When the input pair went from 4/0.25 um to 6/0.25 um with
two fingers, the copy in ``sa_noise`` kept 4/0.25 um, and the row printed 344 uV at ff_hot for a pair that is no
longer built. The copy now has the cell's sizes (305 uV at ff_hot, 26 December 2026), and a test in
tests/test_benches.py fails when the two differ.

Model's delay with one trim term for both decisions
---------------------------------------------------

The first fit of the read model gave the delay one term per unit of trim code for both decisions. Codes load
one side's D node, so a 1 takes about 0.4 ps longer a code (0.385 ns at TRIM +31 against 0.353 ns at TRIM 0,
``sense_delay`` at tt), while a 0 is on DOUT 82 ps after SE at every code, because SE pulls DOUT low whatever
the latch does. Fitted jointly, the term moved every 0 at TRIM +31 and -31 by about 25 ps, some 30% of its
delay, against the 15% that the model's agreement allows. The model now has a term for each decision
(``t0_code_one_ns``, ``t0_code_zero_ns``), and the fit gives the 0's term as zero within 1 fs.

Model's word line without its load
----------------------------------

The model's characterisation first hung one word-line driver on the column's WLEN to time the word line, where
the read path hangs sixteen. The word line rose 27 ps early at tt and 40 ps early at ss_cold, and the model's
split at SE read 194 mV at tt, where the fitted model now gives 158 mV against 145 mV for the transistors'
nominal cell (``cell_split``). The probe now carries the fifteen unselected drivers as well, and the parameters
were fitted again. In the same deck the decap probe kept the schematic's node names on the extracted amplifier,
so its measurement failed in every cycle while the figure read 1 from its starting value; the script now names
the nodes from the netlist and stops on any failed measurement.

Trim steps back at the carry into TRIM4
---------------------------------------

``make trim-transfer`` bisects the amplifier's trip point at all 63 codes. At tt with the extracted amplifier the
trip point steps back at the carry from magnitude 15 to 16, by 0.55 mV on the positive side and 0.76 mV on the
negative side, and the 16-unit group moves the trip point by about 14.7 steps of the lower bits (2.38 mV a code
up to 15, 1.91 mV above). The schematic shows the same. Every bit's line is held by a driver of one size, so the
16-unit line carries sixteen times the channel charge of the 1-unit line through the same device and rises
further as the D node falls, which takes part of its units' capacitance away. A scratch deck of the schematic
amplifier at tt showed it: with TRIM4's driver eight times wider, the step from 15 to 16 went from -1.64 mV to
+4.45 mV, and with TRIM3 and TRIM4 two and four times wider it was +3.98 mV against 2.85 mV a code on average.

The drivers are left as they are. A step back is an overlap: the lower bits together reach beyond TRIM4's
weight, so the successive approximation, which keeps TRIM4 only when the offset lies above its trip point, still
ends within one forward step of the offset. A step larger than the others would be a gap, and a search that
ends in it is left that much further off, so the wider drivers would have made the residual worse. The case is
in the design review table (M2).

Logic's port timing
-------------------

The flow script's first constraints had every input arriving 1 ns after the rising edge and every output needed
1 ns before the next one. Neither is the read path's timing. DOUT is decided in the access phase and settles
about 3.6 ns after the rising edge at ss_cold (SE 0.53 ns after the CLK fall, decision 0.56 ns), and the logic's
outputs set up the next access, so they must settle in the precharge phase, before the CLK fall. The SDC then
gave DOUT 4.0 ns and the outputs 2.0 ns from the rising edge (the outputs now have 1.2 ns, see the note on the
trim code below). The slow corner's setup slack went from 2.73 ns to 0.28 ns and stays positive.

Model faults that the model did not see
---------------------------------------

Two slips were tried as the fault that must move a figure of the model before the one now planted. A sense
window taken from the second stage of the enable chain raised SE before the bitline sinks of the
characterisation could act, so that bench could not set its splits and the run would end in an error, which a
fault check does not count. A word-line pull-up entered as 0.2 um instead of 2.0 um delayed the word line by
0.07 ns at tt and 0.12 ns at ss_cold, and the model's split at SE fell only to 80.6 mV at ss_cold, still within
the row (with the characterisation's first word-line probe, which lacked the load of the fifteen other drivers
on WLEN). The planted fault is a pass gate entered 1.3 um long, which cuts the cell's read current by about
half and takes the model's split to between 44 and 74 mV at the five corners (the fault check of the CI run
of 26 December 2026).

Residual offset of a whole local step at the hot corners
--------------------------------------------------------

The CI run of 26 December 2026 left a residual of 4.13 mV at ff_hot (``residual_offset``, sample 2) and 3.98 mV at
fs_hot, against a step of 2.26 mV that we had taken from the trim's reach on the bitlines divided by 31. The
samples that missed 3 mV all ended at magnitude 0 or 1, and those with larger codes were within 0.8 mV. We
looked at four causes in scratch runs at ff_hot on the extracted amplifier.

- The search truncates, and the local step near code 0 is much larger than the average. ``trim_transfer`` at
  ff_hot with stiff inputs gives steps of 3.6 to 4.3 mV between codes -6 and +6 against a mean of 3.13 mV over
  the whole range, and with the inputs on the bitlines the trip point of sample 2 moved from -4.35 mV at code 0
  to +0.13 mV at +1 and +4.40 mV at +2. A truncating search therefore leaves up to about 4.4 mV there. This was
  the cause.
- The calibration's common mode. The equalized bitlines float 26 mV above VDD when SE rises in calibration
  (PREB's edge lifts them), and the residual bench bisects 55 mV below VDD. Sample 2 read 4.10 mV bisected at the
  calibration's common mode, against 4.13 mV at the read's, so this is not why it missed. For a sample with a
  code of -2 the trip point moved by 2.3 mV between the two, so the common mode does shift trimmed samples
  (see the note on the calibration's common mode below).
- Shorted against floating inputs. With the equalizer released in calibration as in a read, sample 2 still ended
  at code 0.
- The step back at the carry into TRIM4 is an overlap, which the search tolerates (see the note on it), and it
  lies far from the small codes where the misses were.

The fix is the rounding that the plan kept for this row. A half-size unit sits on each D node, and during the
magnitude search only the logic asserts TRIMH, which enables the one on the side opposite the trim. The search then
ends at the code nearest the offset. The residual fell to at most 2.66 mV at ff_hot and 2.03 mV at fs_hot (16
samples each, ``signoff sim`` on the extracted amplifier, 26 December 2026, before the energy changes below).

Half unit too short
-------------------

The half unit was first drawn 0.17 um long, half of the 0.34 um unit, on the grounds that the overlaps are there
in both states and cancel in the step. It gave 0.33 of a step at tt and ff_hot (scratch bench on the extracted
amplifier, stiff inputs), because the kit's channel is about 0.09 um shorter than drawn and the step follows the
channel. At 0.21 um it gives 0.48 to 0.49 of a step at both corners. The half units' drivers were first placed at
the far ends of the decode, where THB, TRIM5 and TRIM5B ran the full width of the cell and the wiring grew by
51 fF. Placed next to the decode they add 35.5 fF, most of it on lines that move only in calibration.

Looser tolerance for a faster residual bench
--------------------------------------------

``residual_offset`` takes about 47 s of CPU a sample at tt. With ``reltol=1e-3`` instead of ``1e-4`` it took 33 s,
but the offsets of the 16 samples at ff_hot moved by up to 0.47 mV, twice the bisection's bracket, so the bench
keeps ``1e-4``. A step cap of 40 ps instead of 20 ps saved 12% on one sample.

Word-line enable into every row
-------------------------------

With the supplies split, ``read_energy`` put 305 fJ of the 583 fJ read in the timing block, and the largest node was
the word-line enable: WLEN reached a NAND input in each of the sixteen word-line drivers every cycle, through a
4/2.5 um inverter. The drivers now take an active-low enable WLENB through a pass gate that ROW opens, so WLENB
sees the junctions of fifteen closed pass gates and the driver gate of one row, and the timing block's NAND
drives it directly. ROW is static through the access, so the local inverter that makes its complement switches
only when the row changes. A lighter clock stage (CLKB drives 7.4 um of gate instead of 11.9 um), a smaller
sense chain and half-width precharge pull-ups took the read to 469.9 fJ at tt (``read_energy`` on the schematic,
26 December 2026): 206 fJ in the timing block, 78 fJ in the column and 186 fJ in the amplifier.

The shorter path to the word line left the read kill without enough delay, and several ways of making it up
failed. A kill taken from the sense chain's last stage through the window gate ended the word line 145 ps after
SE at tt and 247 ps at ss_cold, and the longer bitline swing cost 40 fJ of precharge. A kill from the chain's slow
stage in a three-input gate put three NMOS in series, which took the word line to 0.395 ns after the CLK fall at
ss_cold, and the slow edge ended it together with SE at sf_cold. A narrower NAND to delay the word line made it
late at ss_cold (0.367 ns) and ended the read 15 ps before SE at sf_cold. A long-channel slow stage in place of the
MOS capacitor delayed tt and ff_hot more than sf_cold, which is the wrong tracking for a chain set at sf_cold.
The kill is now a minimum inverter on the chain's first stage, two gates after CLKB, which ends the read's word
line 53 ps after SE at tt and 19.7 ps at ff_hot (``timing_phases``). Taking the write pulse's clock from the
window's first stage instead of CLKB also failed, because WEP then rose 130 ps after the word line.

We did not isolate the column from the amplifier after the decision. Measured with a precharge supply of its own
on each column, the selected column cost 14.4 fJ a read and an unselected one 11.0 fJ, so the amplifier's kick
costs only about 3.4 fJ: most of the charge that it pulls off the bitlines flows back when the D nodes reset. An
isolation switch with its control would cost at least 7 fJ.

Calibration above the read's common mode
----------------------------------------

With the energy changes merged, the samples were drawn afresh, and one at ff_hot ended at code -6 with a residual
of 5.21 mV, over the specification's 5 mV (``residual_offset``, sample 2, 26 December 2026). Bisected at the
calibration's own common mode, 19 mV above VDD, the same sample read 0.30 mV. The trim's effect on the trip point
depends on the inputs' common mode, and a code of 6 moved it by about 5 mV between the calibration's common mode
and the read's, 81 mV lower. A read's bitlines are about half a split below their precharged level when SE rises,
while the equalized bitlines of the calibration stay at it. A copy of the bench that put the bisection's common
step onto the bitlines during the search too brought that sample to 2.70 mV.

The column now has a common-mode step (``cm_step``): a 3.4 fF MIM capacitor on each of BLM and BLBM, whose
bottom plate is held high through the precharge in calibration and falls as PREB ends it, so both sense nodes
drop together by about half a split. In normal mode the plates stay low, so the capacitors only load the sense
nodes, which costs about 6% of the split. The equalizer can short a difference that the two capacitors' mismatch
injects only once the step has landed, so the step's pull-down is wide enough that it lands well ahead of SE.
With a pull-down of 0.3 um a tenth of the step still came during the decision at ff_hot, and one plate 2% larger
than the other (2.1 sigma of the pair) left 0.7 to 1.0 mV in the calibration. At 1.6 um the capacitors took the calibration 68 to 70 mV below VDD against 59 mV in the
bisection, and at 1.5 um 60 to 64 mV at ff_hot and 68 to 71 mV at fs_hot. The worst residual was then 1.87 mV at
ff_hot and 2.29 mV at fs_hot (16 samples each, scratch copy of the residual bench that also prints the
calibration's common mode, 26 December 2026). With the wider pull-down the CI run of the same day gives at most
2.44 mV at ff_hot (a sample that now ends at code 4 instead of 5), 1.84 mV at fs_hot and 1.27 mV or less at
the other corners.

Bit cell under mismatch
-----------------------

The checkerboard runs nominal cells, so the cell's read SNM, write and read disturb had never been judged under
mismatch. They are now rows with 16 samples at their worst corners (read SNM at fs_hot and ff_hot, the write
through the timing block's own pulse at sf_cold, read disturb at fs_hot), and each margin is held at its mean
less 5.7 sigma by a goal. A 64-bit block that may lose 1 ppm to read stability and write together, 0.5 ppm to
each, needs 7.8e-9 a cell, which is 5.65 sigma of a one-sided normal tail. The kit's mismatch model leaves out
layout-dependent stress and well proximity, line-edge variation beyond fixed width and length offsets, random
telegraph noise and ageing, and 16 samples give sigma to about 18%, so the margins (54% of the write pulse and
112 mV of read SNM at 5.7 sigma, CI run of 26 December 2026) are wider than the multiple alone asks.

The first write bench drove its own 1.5 ns word line and gave 84 to 87% of the pulse to spare. Through the
timing block's pulse of about 1.0 ns at sf_cold, with the amplifier's load on the sense nodes, the spare is 57%
at the mean less 3 sigma, so the row takes the write through the product's path (``cell_write``). The disturb
bench's other cells first had no initial conditions, and the operating point picked their states by luck; every
cell now starts from a stated value.

Trim code too slow for the logic's output budget
------------------------------------------------

The logic's SDC gave its outputs 2.0 ns after the rising edge, while every calibration bench had them at the pins
about 0.2 ns after it. ``calibration_late`` holds them back to the end of the budget, on parts with 4 fF on DP or
on DN, which need codes near -8 and +8. At 2.0 ns the search ended at -16 and +16 at ss_cold and at +16 and -3 at
sf_cold (extracted amplifier, 26 December 2026).

T4B and TRIM5B each carry about 20 fF of wiring to both sides of the cell and were driven by 0.3/0.15 um
inverters, with 0.6 um NOR stacks and line pull-ups. At ss_cold a line crossed mid-rail 0.64 ns after its bit for
a unit turning on and later for one turning off. The units' channel charge then pulled their D node down by about
140 mV, which the 0.5 um reset PMOS restores with a time constant of about 0.19 ns, so DP and DN still differed by
68 mV when SE rose. The inverters are now 1.2/0.6 um, the NOR stacks and line pull-ups 1.2 um and the NORs' NMOS
0.3 um, in a driver PMOS row 0.6 um taller, and a line crosses mid-rail 0.40 ns (on) and 0.57 ns (off) after its
bit at ss_cold. A code at 2.0 ns still ended a step off at every corner but ff_hot. So did a 1.0 um reset PMOS
or a 0.5 um PMOS between DP and DN at ss_cold, tried in scratch runs with a faster decode, and either would load
SE in every read. The logic's budget is therefore 1.2 ns, which the routed logic meets and the amplifier tolerates
with at least 0.4 ns to spare (the datasheet's Timing section).
