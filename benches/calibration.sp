tuplatch calibration and residual offset: one search after reset, then the input bisected with the code frozen
* Column 0 with its timing and sense amplifier, and the logic co-simulated. Write enable is held high through the
* calibration, with changing data, because requests before READY must be ignored. After READY the logic keeps
* the code, and the bench bisects the split at the read's common mode, one decision a cycle.

.param clock_to_output=100p
.include $ROOT/benches/calibration.inc
.end
