tuplatch calibration and residual offset with the logic's outputs as late as its timing constraint allows
* As the calibration bench, but every output of the logic settles at its pin at the end of the budget that the
* logic's SDC gives it, and one D node carries a capacitor that stands for a mismatch needing a code near 8
* (4 fF on DP needs about -8 at ss_cold, 4 fF on DN about +8).

* The budget is the clock period less the SDC's maximum output delay. The logic holds its outputs back by the
* budget less 0.125 ns, the least that the receiver, the bridge and the kit buffer take at ss_cold and sf_cold,
* and the post-processing prints when the last output settled.
.param output_budget=1.2n
.param clock_to_output={output_budget - 0.125n}

* imbalance on the extracted amplifier's D nodes, positive on DP
.param imbalance_ff=4
CIMBP xcol.xsa.xcore_dp 0 {max(imbalance_ff, 0.001) * 1f}
CIMBN xcol.xsa.xcore_dn 0 {max(-imbalance_ff, 0.001) * 1f}

.include $ROOT/benches/calibration.inc
.end
