Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone. A second
set of cases came from another reading of the plan and the specification, without simulation, and a third
from a review of the built first cut. Each finding is listed with the fix that is now in the design and the
bench or test that covers it. No requirement was eased.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - breaks read energy, and reads at ss_cold
     - During reset the latch nodes are held at VSS while each latch PMOS has its source on a charged decap and
       its gate low, a crowbar of about 30 uA a side that also drains the decaps before SE.
     - The latch PMOS sources are fed from the decaps through SEB-gated headers, so no pull-up conducts while the
       nodes are held low.
     - ``sense_delay`` prints ``sa_idle_ua`` (supply current while SE is low) and ``decap_at_se_ratio`` (decap
       voltage at SE over VDD) at every corner; ``read_energy``.
   * - DR2
     - breaks calibration and residual offset at every corner
     - The SA's reset and decap charge followed PREB, which calibration holds low, and SE came from the gated
       word-line enable, so the search saw no decisions and ended at a full-scale code.
     - The SA's reset and decap charge follow SE alone. SE comes from the CLK fall ahead of the WLEN gate, and
       only the equalizer is held in calibration.
     - ``calibration`` and ``residual_offset`` run the SA through the real timing block and column, with CAL from
       the co-simulated logic, and print the code of every sample.
   * - DR3
     - breaks trim range at ss_cold and sf_cold
     - The trim step scales with the input pair's overdrive, so a unit sized at tt gives about 25 mV of range at
       the slow corners.
     - The unit is sized at the weakest corner (at least 1.05 mV a step at ss_cold and sf_cold).
     - ``trim_range`` at all five corners prints ``range_mv`` and ``lsb_mv``.
   * - DR4
     - likely breaks residual offset
     - An input pair of 0.5 um2 a side with current-factor and stage-2 mismatch gives a sigma near 12 mV, where
       the worst of 16 samples can exceed the trim range.
     - The pair is about 1 um2 a side and stage 2's share is kept under 3 mV.
     - ``residual_offset`` prints each sample's code beside its residual.
   * - DR5
     - costs 2 to 3 mV, misses the stretch row
     - A search that truncates leaves up to one LSB, and a code found with the inputs at VDD differs at the
       read's common mode.
     - Calibration runs at the read's common mode with floating, equalized bitlines. Rounding is left for the
       stretch row.
     - ``residual_offset`` bisects at the read's common mode, the inputs floating on the bitlines behind the mux.
   * - DR6
     - breaks the bitline split at sf_cold
     - The cell current is NMOS only while the SE chain uses both devices, so SE comes early relative to the
       split at sf_cold. BLM also lags BL behind the transmission gate.
     - The chain is set where the split is smallest, and the split is measured at BLM/BLBM.
     - ``checkerboard`` prints ``split_min_mv`` at BLM/BLBM at every corner.
   * - DR7
     - voids every sense-delay run
     - A "decap off" comparison with the charge switches held off leaves the pull-ups without charge, so DOUT
       never moves and the failed measure voids the run.
     - The comparison is a rail-fed variant, listed in the bench's ``may_fail`` and in no locked row.
     - ``sense_delay_railfed``, run by ``make railfed`` outside CI, prints ``t_se_dout_ns`` with the
       procedure of ``sense_delay``, from the stimulus and measurement file that both decks include.
   * - DR8
     - breaks the 30-minute CI target
     - A residual-offset bench that replays reset and the search at every bisection step costs five times the
       checkerboard.
     - One search a sample, then the bisection in the same transient with the code frozen by the logic, one
       5 ns decision a step.
     - Each bench's run time at tt is recorded in the datasheet.
   * - DR9
     - costs margin on read energy
     - The stage-1 D nodes with their trim units swing fully every cycle and cost more than the SA's first budget.
     - The energy budget was re-allocated.
     - ``read_energy`` prints ``energy_sa_fj`` beside ``energy_fj``.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2.1
     - hides a write failure
     - The checkerboard writes every cell once from an undefined start. A balanced cell is tipped by a write too
       weak to overwrite stored data, so an unwritable cell at sf_cold reads back correctly.
     - Every cell starts holding the complement of the data that the checkerboard writes, so all 64 writes must
       flip a cell.
     - ``checkerboard`` (initial state from ``tuplatch.pattern``) at every corner. The block bench ``write``
       (not run by CI) writes a cell from its complement through the mux.
   * - R2.2
     - freezes a wrong code
     - With no registered write enable from the logic, a user holding WE high during calibration fires the write
       driver against the equalizer, and the search nulls that false input.
     - The logic has registered ``wr_en`` and ``wr_data`` outputs, and ``wr_en`` stays low until READY. The timing
       block and the write driver see only those.
     - ``calibration`` and ``residual_offset`` hold WE high with toggling data through the calibration;
       ``checkerboard`` makes write requests during calibration; the logic's unit test.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4.1
     - breaks read energy once the amplifier is extracted
     - The read word line stayed open 1.6 ns, so every read swung a bitline by about 1 V (split at SE 482 mV at
       ss_cold, 831 mV at tt) and read energy was 591.7 fJ against 600.
     - A read's word line ends one gate or two after SE (a kill signal two gates after the clock), a write keeps
       its long window, and the SE chain moved earlier with a stage that follows the cell's read current.
     - ``checkerboard`` (``split_min_mv``, ``split_max_mv``) at every corner; the rows ``cell_split_weakest``
       (16 samples at ss_cold and sf_cold, at least 80 mV) and ``cell_split_ceiling`` (at most 250 mV at every
       corner); ``read_energy``.
   * - R4.2
     - breaks CI on a two-core machine
     - The sign-off took about 16,400 s of simulation, 65% of it in ``residual_offset``.
     - ``residual_offset`` starts at READY and bisects about 8 mV each side in six steps, with its step cap and
       tolerances chosen by comparison with a tight reference; the rail-fed comparison moved to ``make railfed``.
     - The datasheet's run-time table and the sum over the last whole run.
   * - R4.3
     - costs trim range and delay once extracted
     - D, Q and QB carried no wire estimate, and the trim acts through its share of the D nodes.
     - Estimates (5 fF on D, 1 fF on Q) sized the schematic; the drawn amplifier replaced them (10.7 fF on D,
       2.0 fF on Q, extracted). The trim unit grew to 0.19/0.34 um, for 30 mV of reach with the inputs on the
       bitlines (R3.7).
     - ``trim_range`` and the row ``trim_reach_column`` (``sense_delay``) at every corner on the extracted
       amplifier.
   * - R4.4
     - misses the specification's sizing
     - Untrimmed sigma 11.45 mV at tt, about 10 mV of it from stage 2.
     - D-gated pull-downs four times the area, pair 1.5 um2 a side in two fingers, latch PMOS 1.8/0.2 um.
     - Rows ``sa_offset_sigma`` (16 samples at tt, sigma at most 9 mV) and ``sa_offset_sigma_slow``
       (printed at ss_cold and sf_cold).
   * - R4.5
     - holds a locked row pending on a state no part reaches
     - ``sense_delay`` applied TRIM +31 and -31 to an amplifier with no offset, so at ff_hot the 80 mV split
       read as -14.4 mV.
     - At TRIM +31 and -31 the bench bisects that code's trip point and applies 80 mV from it; the row's
       figure is the worst of TRIM 0, +31 and -31. The uncancelled cases are printed as
       ``t_se_dout_uncancelled_ns``, in ``may_fail`` and no row.
     - ``sense_delay`` at every corner; the uncancelled misses are listed in the design notes.

Review of the changed design
----------------------------

The timing block's read kill and write window, and the sense amplifier's new output stage, changed the plan, so
one more reviewer who had no part in them worked cases through the changed circuits with short simulations of
their own.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R5.1
     - breaks residual offset on the extracted amplifier
     - The drawn amplifier coupled SE onto INN with 0.533 fF and onto INP with 0.016 fF, and INP had 2 fF more
       to ground. SE's edge then kicked INN by about 6 mV at tt, which the equalizer bled off during the
       calibration but a read kept: the residual came to 6.2 mV at ff_hot, and the bench, which took the input
       at SE's crossing, after the kick, could not see most of it.
     - INP and INN drawn alike (within 0.01 fF in total and in every coupling to a switching net), the tail fed
       SE from above, away from the inputs. The benches take the input as SE starts to rise (10% of VDD).
     - ``residual_offset`` and ``sense_delay`` at every corner; ``sa_hysteresis`` (``trip_after_0_mv`` on the
       extracted amplifier).
   * - R5.2
     - would break residual offset at ff_hot and fs_hot, unguarded
     - With DOUT driven from the first inverter on Q, the trip point after two 1s differed from that after two
       0s by 5.6 mV at ff_hot and 6.3 mV at fs_hot, and no row could see it, because ``sa_offset`` and
       ``trim_range`` start every run from the same DOUT.
     - Three inverters between Q and the driver (already in the design when the finding came in); the dead band
       is now a row.
     - Row ``sa_dead_band`` (``sa_hysteresis``, at most 0.5 mV at every corner).
   * - R5.3
     - ``sense_delay`` printed no value at ss_cold, extracted
     - The trip search at TRIM -31 assumed a split proportional to the sink current, while the split measured
       at SE carried R5.1's constant kick, and it ran out of steps.
     - R5.1's fixes: symmetric inputs, and the split taken before SE's edge.
     - ``sense_delay`` at every corner.
   * - R5.4
     - misses the decaps' 0.95 VDD at SE at ff_hot, costs about 13 fJ a read
     - SEB opened the latch headers one gate before SE closed the decap charge switches, so the rail fed the
       latch through both while the D-gated pull-downs held Q and QB low: 0.944 VDD at SE at ff_hot.
     - The timing block makes SEB fall a gate after SE rises and rise a gate before SE falls.
     - ``sense_delay`` (``decap_at_se_ratio``); ``read_energy``.
   * - R5.5
     - understates the drift between calibration and read by up to about 0.5 mV
     - The residual bisection put the inputs 22 to 24 mV below VDD at SE, where a read's bitlines sit about 55 mV
       below it.
     - The bench's common step puts the inputs about 65 mV below VDD and prints where they are.
     - ``residual_offset`` (``input_below_vdd_mv``).

Cases that the reviewer worked and found to hold: the read word line after two writes ends 29 to 105 ps after SE;
the write window and write pulse end 0.40 ns before CLK rises at ss_cold; CAL opens no word line at any corner
and SE still fires; WE changing at the rising edge glitches nothing; the keeper holds DOUT through the precharge
at ff_hot; the logic samples the decision of the access just ended at every corner; an undecided latch reads 0;
the decaps recover within one cycle at ss_cold.

Cases found by the project's runs
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3.1
     - breaks sense delay at ff_hot and fs_hot
     - The trim step follows the input pair's overdrive, so a unit sized for 30 mV at ss_cold gives a full code
       of 94.4 mV at ff_hot and 91.1 mV at fs_hot. At TRIM +31 and -31 with the data against the trim, the 80 mV
       input is outweighed and the amplifier decides the wrong way.
     - The bench takes TRIM +31 and -31 from their trip points (R4.5). With the inputs on the bitlines the full
       code now reaches 34 to 70 mV over the corners, so the cases from zero, still printed, decide correctly
       too.
     - ``trim_range`` and ``sense_delay`` at all five corners in the whole sign-off run.
   * - R3.2
     - breaks residual offset at ss_cold
     - An undecided latch left DOUT at its last value, so inputs within 7.1 mV (schematic) and 9.8 mV (first
       drawn amplifier) around the trip point repeated the last decision at ss_cold in a 1.6 ns access.
     - Long, weak latch NMOS; Q and QB short in the layout (1.9 fF); DOUT pulled low at SE and high once Q
       wins, so an undecided latch reads 0 whatever came before.
     - ``sa_hysteresis`` (trip points after a 1 and after a 0, block bench), ``residual_offset``.
   * - R3.3
     - breaks residual offset at the hot corners
     - With DOUT driven from the first inverter on Q, DOUT's fall at SE after a 1 coupled back into the
       deciding latch: the trip point after a 1 lay 4.2 mV (ff_hot) and 5.3 mV (fs_hot) below that after a 0.
       ``residual_offset`` at ff_hot gave 5.7 mV with no mismatch.
     - Three inverters between Q and the driver, the same loads on QB.
     - ``sa_hysteresis``, ``residual_offset`` at every corner.
   * - R3.4
     - costs 2 to 3 mV of offset and a quarter of the trim range
     - A NAND per trim line held the off lines through one PMOS on one side and two on the other.
     - NOR and inverter per line, as in the plan, with a 0.8 um output NMOS.
     - ``trim_range`` (``trip_zero_mv`` beside the range).
   * - R3.5
     - breaks read energy once extracted
     - The timing block took 353 fJ of a 584 fJ read at tt on the schematic, 122 fJ of it in WLEN.
     - Smaller WLEN driver, its NAND, the clock inverter and the word-line drivers' WLEN devices.
     - ``read_energy``; ``timing_phases`` (CLK fall to word line 0.343 ns at ss_cold).
   * - R3.6
     - voids ``residual_offset`` at ff_hot
     - With SE moved earlier, the bench's split injection 0.25 ns after the CLK fall came after SE at ff_hot
       (0.23 ns), and the bisection measured nothing but passed.
     - The injection follows PREB's rise in the same run.
     - ``residual_offset`` prints the split at the inputs at SE; ``calibration``.
   * - R3.7
     - breaks the trim range on the bitlines at ss_cold
     - ``trim_range``, with stiff inputs, gave 37 mV at ss_cold, but with the inputs on the bitlines the
       decision's common-mode kick lowers the pair's overdrive, and TRIM -31's trip point lay 27.3 mV from zero.
     - Trim units 0.19/0.34 um: 34.0 mV on the bitlines, 42.0 mV with stiff inputs.
     - Row ``trim_reach_column`` (``sense_delay``, at least 30 mV at every corner).
   * - R3.8
     - breaks read energy, extracted
     - Making SEB fall after SE and rise before it with two NAND gates cost 60 fJ a read in the timing block:
       620 fJ with the extracted amplifier.
     - SEB is SE inverted once more, so the headers still open after the charge switches close.
     - ``read_energy``; ``sense_delay`` (``decap_at_se_ratio``).
   * - R3.9
     - voids ``sense_delay`` at ss_cold
     - A decision within a fraction of a millivolt of the trip point resolved so late that DOUT changed after
       the cycle, and the bench took the next case, which found DOUT already at its data, for a failure.
     - The bench repeats a case that starts from the wrong DOUT. The logic samples DOUT on the rising edge,
       before such a change.
     - ``sense_delay`` at every corner.
   * - R3.10
     - breaks the write at slow process, 1.08 V and 125 C
     - The write pulse ended 2.66 ns after the CLK fall, after CLK rose (``make crossings``).
     - Write window of three long stages instead of five: 2.22 ns.
     - Row ``write_end_slow_hot`` (``timing_phases`` at ss_cold and 125 C).

Cases found by reading the change again
---------------------------------------

A reading of part of the diff against the design before the amplifier was resized and drawn (the cells, the
benches, the configurations, the Makefile, CI and the rule measurement; the layout script was not read again),
after the sign-off run, found two benches that had kept copies of parts that the change had moved on.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC1
     - voids the noise row
     - ``sa_noise`` repeats the amplifier's first stage for ``.noise``, and its copy kept the first cut's 4/0.25 um
       pair after the cell moved to 6/0.25 um with two fingers: the row judged a pair that is not built.
     - The copy has the cell's sizes: 305 uV at ff_hot instead of 344 uV.
     - tests/test_benches.py compares the copy's sizes with the cell's; row ``sa_noise_estimate``.
   * - RC2
     - voids the rail-fed comparison
     - The rail-fed deck was a copy of ``sense_delay`` and kept its old procedure (split at SE's 50% point,
       refinement from 40 mV, no repeat of a case that starts at its data), so its 0.353 ns was not measured as
       the product's 0.357 ns.
     - Both decks include one stimulus and measurement file and differ only in the column: 0.349 ns.
     - ``make railfed``; ``sense_delay`` at tt gives the same 0.385 ns as before.

Cases found in the model, the logic and their benches
------------------------------------------------------

The read model, its characterisation, the logic's benches and flow and the planted faults were read again in
full after they first ran (the model and its fit, the case engine against the file that it replaced, the logic's
testbenches and runner, the flow script, configuration and constraints, the fault patches, the new sign-off
entries and make targets; the trim-transfer deck, the plot scripts, their tests and the documents were not part
of that reading). The first two rows below came from the runs themselves.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - breaks the model's agreement
     - One per-code delay term for both decisions moved every 0 at TRIM +31 and -31 by about 25 ps, some 30% of
       its 82 ps, because SE pulls DOUT low whatever the code.
     - A per-code term for each decision; the 0's fits to zero.
     - Row ``model_agreement`` at every corner; tests/test_model_fit.py.
   * - M2
     - none on the rows; costs linearity
     - The trip point steps back at the carry from magnitude 15 to 16 (0.55 and 0.76 mV at tt, extracted),
       because TRIM4's line bounces under sixteen units' charge through a driver of the common size.
     - None: the step back is an overlap, which the search tolerates; wider drivers for TRIM3 and TRIM4 turned it
       into a step of 1.4 LSB, a gap (scratch deck, schematic, tt).
     - ``make trim-transfer``; rows ``residual_offset`` at every corner.
   * - M3
     - voids the logic's setup slack
     - The flow's first constraints had DOUT arriving 1 ns after the rising edge and the outputs due 1 ns before
       the next one; DOUT settles 3.6 ns after the edge at ss_cold and the outputs must settle before the CLK fall.
     - DOUT at 4.0 ns, outputs due at 2.0 ns: setup slack 0.28 ns at the slow corner instead of 2.73 ns.
     - Rows ``logic_setup_slow`` and ``logic_setup_fast``.
   * - M4
     - makes the model's split optimistic
     - The characterisation's word-line probe hung one driver on the column's WLEN, where the read path has
       sixteen: the word line rose 27 ps early at tt and 40 ps early at ss_cold, and the model's split at SE read
       194 mV at tt instead of about 158 mV.
     - The fifteen other drivers on WLEN; parameters fitted again.
     - Row ``model_bitline_split``; model/params.
   * - M5
     - lets a bad fit pass
     - A characterisation case read wrong printed ``delay_ns=-1``, and the fit left it out without a word, so a
       slow case at 20 mV could drop out of the fit and bias tau low.
     - The fit fails on any fit case read wrong.
     - tests/test_model_fit.py.
   * - M6
     - voids a printed figure
     - The model's characterisation wrote its own deck, so the decap nodes kept their schematic names on the
       extracted amplifier; the measurement failed twelve times a run, the script did not read ngspice's
       ``Error:`` lines, and ``decap_at_se_ratio`` printed 1 from its starting value.
     - The script names the nodes from the netlist and fails on any error or failed measurement; the engine fails
       on a missing decap voltage and starts its minimum above any supply (1.0014 at tt).
     - tests/test_model_agreement.py; ``sense_delay`` and ``model_agreement``.
   * - M7
     - misleads a reader
     - The case engine's comments claimed every missed bracket is widened and named no group beyond 2, and a
       code bisected with no cases was never bisected.
     - Comments say what the engine does; a code is run while it is being bisected.
     - ``sense_delay`` figures unchanged at tt.
   * - M8
     - leaves a model path unchecked
     - The model's dip of a held 1 (a 1 read after a 1) had no test, because the delay bench always sets DOUT to
       the other value before a case.
     - A test of two 1s in a row checks the dip and the rise against the equations.
     - tests/test_logic.py (tests/cases/model/tb_dip.sv).

Review of the signed-off design
-------------------------------

A review of the design that first signed off found its thinnest margins and a part that had never been judged,
and a reading of the plan beyond the specification added five cases. The rows below are those that the margins
work closes. R8.3 (the trim frozen while the temperature moves), R8.6 (the amplifier's floor plan), P8.3 and P8.4
belong to the recalibration mode and the drawn column, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R8.1
     - thin margin on the read energy row
     - ``read_energy`` gave 583.2 fJ of 600 fJ at tt, about 300 fJ of it in the timing block and 122 fJ of that
       in WLEN reaching sixteen NAND inputs every cycle.
     - Each word-line driver passes an active-low enable through a gate that its row opens, so the enable sees
       one driver's gate. Lighter clock stage and timing nodes, half-width precharge pull-ups. The timing block
       has a supply of its own, so the bench prints its share beside the column's and the amplifier's.
     - ``read_energy`` at tt prints ``energy_timing_fj``, ``energy_column_fj`` and ``energy_sa_fj``; row
       ``read_energy_reserve`` (at most 480 fJ; 476.3 fJ in the CI run of 26 December 2026, commit bb82948).
   * - R8.2
     - misses the stretch row of the residual offset
     - 4.13 mV at ff_hot and 3.98 mV at fs_hot. The samples that missed ended at magnitude 0 or 1, where the
       trim's local step is about 4.4 mV on the bitlines at ff_hot, against the 2.26 mV average, and the
       search truncated. The calibration's common mode moved a trimmed sample's trip point by up to 2.3 mV,
       the shorted inputs and the carry into TRIM4 did not explain the misses.
     - Rounding: a half-size unit on each D node, which TRIMH enables on the side opposite the trim during the
       magnitude search only.
     - Row ``residual_offset_stretch`` at every corner (at most 2.44 mV, ff_hot, in the CI run of commit bb82948);
       tests/rtl/tb_ctrl.sv and ``logic_bench`` expect the nearest code; the mutants ``half_step_never`` and
       ``half_step_through_ready`` in tests/rtl/test_ctrl.py.
   * - R8.4
     - the bit cell is not signed off under mismatch
     - The checkerboard runs nominal cells, and the cell's SNM, write and disturb benches were nominal and in no
       row.
     - Rows with 16 mismatch samples: read SNM at fs_hot and ff_hot and the write through the product's timing
       at sf_cold, each held at its mean less 5.7 sigma by a goal; read disturb at fs_hot.
     - Rows ``cell_read_snm_fs_hot``, ``cell_read_snm_ff_hot``, ``cell_write_spare`` with their sigma rows and
       goals, ``cell_write_errors``, ``cell_read_flips``, ``cell_disturb_margin``.
   * - R8.5
     - CI past its time on a two-core machine
     - A closing note summed 8,336 s of simulation from run times, while a whole ``.ci/run`` measured 19,221 s of
       user CPU beside other load.
     - ``.ci/run`` prints its own CPU time (user and system of the shell and all it waited for) after each stage
       and at its end, and every run prints its own CPU time, which ``tuplatch.cpu_report`` sums by bench.
     - The CPU time that ``.ci/run`` prints (9,350 s for commit bb82948); tests/test_cpu_report.py.
   * - P8.1
     - breaks a write at sf_cold or the trim's reach on the bitlines
     - An isolation of the column at SE cuts a write, which needs 0.22 ns of its pulse while SE comes about
       0.19 ns after the word line, and inputs cut from the bitlines take a larger kick.
     - No isolation was built: with a precharge supply per column the kick costs only about 3.4 fJ a read, less
       than a switch and its control, because most of its charge returns when the D nodes reset.
     - ``cell_write_spare`` and the checkerboard at sf_cold; ``trim_reach_column``.
   * - P8.2
     - the drawn column would miss a row that was met
     - 480 fJ and the cell rows met on wire estimates leave nothing for longer drawn bitlines and word lines.
     - 480 fJ on today's estimates is the floor of the reserve, met with the estimates of the plan.
     - Row ``read_energy_reserve``; the cell rows and goals above.
   * - P8.5
     - CI past its time on two cores
     - The whole sign-off must stay within 10,000 s of CPU as ``.ci/run`` prints it, while rows are added.
     - The CPU time is printed by the shell, not summed from run times, and each bench's share is in the
       datasheet.
     - The CPU time that ``.ci/run`` prints.

Review of the margins work
--------------------------

The rounding search, the energy changes and the cell rows changed the architecture, so one reviewer with no part
in them read the change against the specification and the plan and worked cases on the merged design in
simulation. Cases that held: the read kill ends the word line after SE at every corner and crossing (19.7 ps
after SE at ff_hot, the least), the word line rises 0.291 ns after the CLK fall at ss_cold, a written bitline is
restored within 1.12 ns at ss and 125 C, a row change in the precharge cannot glitch a word line, TRIMH follows
the search as the logic intends and sits on the side opposite the trim, the read energy's shares separate the
blocks by supply, and the cell rows' arithmetic gives the mean less 5.7 sigma.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - breaks the specification's residual offset row
     - On the merged design, whose samples were drawn afresh, ``residual_offset`` at ff_hot gave 5.21 mV for sample
       2 (code -6) and two more samples above 3 mV. The 2.66 mV claimed before held only for the design before the
       energy changes. Calibration ran 9 mV above VDD, the bisection 62 mV below it.
     - Calibration at a read's common mode (``cm_step``, see the design notes).
     - Rows ``residual_offset`` and ``residual_offset_stretch`` at every corner.
   * - V2
     - fails CI with both configurations passing
     - ``timing_phases``, ``read_energy`` and ``sa_alone`` printed no CPU time, so the CPU report failed and
       ``.ci/run`` would exit 1.
     - Every deck prints its CPU time.
     - tests/test_cpu_report.py checks every deck that a configuration names.
   * - V3
     - overstates the read disturb sign-off
     - The read disturb rows were the worst of 16 samples, about the mean less 1.8 sigma, while the cell's other
       rows are held at the mean less 5.7 sigma.
     - A 3sigma row, a sigma row and a goal on the disturb margin, like the other cell rows.
     - Rows ``cell_disturb_margin_3sigma`` and ``cell_disturb_margin_sigma``; goal ``cell_disturb_margin_yield_mv``.

Review of the calibration's common-mode step
--------------------------------------------

The common-mode step changed the calibration, so a second reviewer with no part in it worked its cases on the
schematic. Cases that held: the step lands before SE at every corner and at 1.08 V (its 50% point 48 ps ahead of
SE's 10% point at ff_hot, the least), the calibration's common mode is 62 mV below VDD at ff_hot and 70 mV at
fs_hot, the step's node stays at 0 V in normal mode, the weakest cell's split (90.8 mV) and the write's spare
(57.3% at the mean less 3 sigma) at sf_cold hold, the sense nodes recover within one precharge after READY and
after a reset in the search, the bench's own injection never overlaps the step, and the MIM's top plate is on the
sense node as the kit's LVS expects.

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - an error in what the search nulls, and a false claim
     - The design note said that the equalizer shorts what the two capacitors' mismatch injects. With one plate
       2% larger (2.1 sigma of the pair in the kit's MIM mismatch) the calibration's difference at SE was
       0.7 to 1.0 mV, because the step's node was still at 0.15 V when SE rose at ff_hot and a tenth of the step
       landed during the decision. About 0.46 mV a sigma at fs_hot.
     - The step's pull-down is 1 um instead of 0.3 um, so the step lands well ahead of SE; the note states the
       remaining error.
     - ``residual_offset`` at every corner, with the kit's MIM mismatch drawn in every sample.
   * - W2
     - the residual row is judged at one common mode
     - A nominal read's common mode at SE is 41 mV below VDD at sf_cold and 78 mV at fs_hot, while the residual
       bench bisects about 60 mV below VDD at every corner and the calibration now sits 57 to 70 mV below it.
       By the note's sensitivity 20 mV is about 1.2 mV at a code of 6. No row failed.
     - None in this change. The datasheet states that the residual offset is judged at a common mode about
       60 mV below VDD, and where the step and a read differ.
     - ``residual_offset`` (its printed ``input_below_vdd_mv``).

Logic's output budget
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 36 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - breaks the residual offset at ss_cold and sf_cold
     - Outputs at the SDC's 2.0 ns: trim lines and D nodes unsettled at SE, code 16 found for 8.
     - Faster trim decode and line drivers; output budget 1.2 ns.
     - Row ``residual_offset_late_outputs``.
