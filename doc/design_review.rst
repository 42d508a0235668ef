Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone. A second
set of cases came from another reading of the plan and the specification, without simulation. Each finding is
listed with the fix that is now in the design and the bench or test that covers it. No requirement was eased.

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
     - ``sense_delay`` prints ``t_se_dout_railfed_ns``.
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
     - None yet: a trim whose reach varies less across corners is needed. The row stands in the pending list.
     - ``trim_range`` and ``sense_delay`` at all five corners in the whole sign-off run.
