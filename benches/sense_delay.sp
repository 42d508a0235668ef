tuplatch sense delay: 80 mV at the amplifier inputs, SE from the timing block, 10 fF on DOUT
* Column 0 reads in every cycle with a current sink on one bitline. At TRIM +31 and -31 the trip point is
* bisected first, one decision a cycle, and the split is then taken 80 mV beyond it, because a calibrated part
* reaches those codes only against an offset of the same size.

.include $ROOT/netlist/column.spice

* column 0 with the product's amplifier
xcol clk cs0 cs1 cs2 cs3 cal we din trim0 trim1 trim2 trim3 trim4 trim5 0 dout bl0 blb0 vdd vddsa 0
+ tuplatch_column

* cases: at TRIM +31 and -31 the split is taken 80 mV past the code's bisected trip point for the row, and 80 mV
* from zero for the uncancelled cases, which no row reads; at TRIM 0 it is taken from zero
.control
let codes = vector(3)
let codes[0] = 31
let codes[1] = -31
let codes[2] = 0
let code_bisect = vector(3)
let code_bisect[0] = 1
let code_bisect[1] = 1
let code_bisect[2] = 0
let case_code = vector(10)
let case_data = vector(10)
let case_ref = vector(10)
let case_group = vector(10)
let case_margin = 0 * vector(10) + 0.08
let k = 0
while k lt 10
  let case_code[k] = floor(k / 4)
  let case_data[k] = 1 - (k - 2 * floor(k / 2))
  let case_ref[k] = (k - 4 * floor(k / 4)) lt 2
  let case_group[k] = 2 - case_ref[k]
  let k = k + 1
end
.endc

.include $ROOT/benches/sense_cases.inc
.end
