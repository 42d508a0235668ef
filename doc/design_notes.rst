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
and the trim's effect scales with the input pair's overdrive, so at ff_hot and fs_hot the full code reaches
94.4 mV and 91.1 mV (``trim_range``, whole run). That is more than the 80 mV split. ``sense_delay`` applies
TRIM +31 and -31 to a null-offset amplifier, so with the data against the trim the effective input changes sign
and the amplifier decides the wrong way; the bench then prints no delay. In use the code only reaches the end of
its range against an offset of the same size, but the bench holds the specification's cases. The fix is a
trim whose reach varies less across corners (for example a unit whose capacitance switches with a fixed
fraction of the D-node charge, not with the pair's overdrive); it is open, and the row stands in the pending
list at those corners.
