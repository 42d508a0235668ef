Design notes
============

Each note below is a failure met while the first cut was designed, with its cause and the fix that is in the
design now. Figures name the bench and corner that gave them. All of them come from schematic runs, because
nothing is drawn yet.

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
checkerboard's ``split_min_mv`` shows at each corner. This is not fixed in the first cut.

Common-mode kickback on the bitlines
------------------------------------

When SE rises, the input pair's sources fall with the tail and couple through the gate capacitance onto the
floating bitlines. Both inputs drop by about 200 mV within 0.7 ns of SE at tt (``sense_delay``). The drop is
common to both sides and comes after the decision has started, so reads stay correct, but it costs precharge
energy and leaves less margin for mismatch in the coupling. No fix is in the first cut.

Decaps slower than the rail
---------------------------

At SE the decaps hold 0.98 VDD at tt, and the decap-fed latch decides 0.57 ns after SE in the worst case
against 0.53 ns for the same latch fed from the rail (``sense_delay``). The decaps keep the decision's charge
off the supply, which is their purpose, but they do not make the latch faster. The decap voltage at SE and both
delays are printed at every corner.

ngspice control-language traps
------------------------------

Two traps cost bench runs. In a ``.control`` block, ``>`` and ``<`` inside an expression are taken as
redirection in some contexts, so comparisons use ``gt`` and ``lt``. Vectors made after a ``tran`` belong to
that run's plot and vanish from view after the next ``tran``, so a search loop declares every vector that it
carries from run to run before the first run, where they live in the constant plot.
