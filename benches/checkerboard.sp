tuplatch checkerboard: reset, calibration, checkerboard write and read of all 64 cells
* The request sequence, and the initial state of every cell (the complement of what is written), come from
* tuplatch.pattern (make stimulus), which the post script reads back to know the expected data.

.include $ROOT/benches/read_path.inc
.include $ROOT/build/stimulus/checkerboard_ic.spice
astim [rst_n_d a_row0_d a_row1_d a_row2_d a_row3_d a_col0_d a_col1_d we_d din_d] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimulus/checkerboard.stim")

.options method=gear reltol=1e-3 rshunt=1e11 klu
.save v(clk) v(xtop.se) v(dout) v(xtop.blm) v(xtop.blbm) v(ready)
.tran 100p 706n

.control
* ngspice cuts trtol to 1 when XSPICE devices are present. Its default of 7 gave the same errors and splits
* within 3.3 mV of trtol 1 (checkerboard at tt, extracted amplifier, 122.0 against 125.3 mV) in 287 s
* instead of 548 s.
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let se = v(xtop.se)
let blm = v(xtop.blm)
let blbm = v(xtop.blbm)
wrdata checkerboard.dat clk se dout blm blbm
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
