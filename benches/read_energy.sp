tuplatch read energy: eight reads of mixed data after calibration, from the IP's supplies alone
* The requests and the cells' initial data come from tuplatch.pattern (make stimulus). The window runs from the
* falling edge of the first read to that after the last, so it holds eight accesses and the precharges after them.

.include $ROOT/benches/read_path.inc
.include $ROOT/build/stimulus/read_energy_ic.spice
astim [rst_n_d a_row0_d a_row1_d a_row2_d a_row3_d a_col0_d a_col1_d we_d din_d] stimulus
.model stimulus d_source(input_file="$ROOT/build/stimulus/read_energy.stim")

.csparam vddc={vdd}
.options method=gear reltol=1e-3 rshunt=1e11 klu
.save i(vdd) i(vddt) i(vsa)
.tran 100p 110n

.control
run
* shares by supply: column (precharge, bitlines, mux, write driver, word-line drivers, array), timing
* block and amplifier
meas tran charge_column integ i(vdd) from=67.5n to=107.5n
meas tran charge_timing integ i(vddt) from=67.5n to=107.5n
meas tran charge_sa integ i(vsa) from=67.5n to=107.5n
let energy_timing_fj = -charge_timing * $&vddc / 8 * 1e15
let energy_column_fj = -charge_column * $&vddc / 8 * 1e15
let energy_sa_fj = -charge_sa * $&vddc / 8 * 1e15
let energy_fj = energy_timing_fj + energy_column_fj + energy_sa_fj
echo "energy_fj = $&energy_fj"
echo "energy_timing_fj = $&energy_timing_fj"
echo "energy_column_fj = $&energy_column_fj"
echo "energy_sa_fj = $&energy_sa_fj"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
