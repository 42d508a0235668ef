tuplatch sense delay: 80 mV at the amplifier inputs, SE from the timing block, 10 fF on DOUT
* Column 0 reads in every cycle with a current sink on one bitline. At TRIM +31 and -31 the trip point is
* bisected first, one decision a cycle, and the split is then taken 80 mV beyond it, because a calibrated part
* reaches those codes only against an offset of the same size.

.include $ROOT/netlist/column.spice

* column 0 with the product's amplifier
xcol clk cs0 cs1 cs2 cs3 cal we din trim0 trim1 trim2 trim3 trim4 trim5 dout bl0 blb0 vdd vddsa 0
+ tuplatch_column

.include $ROOT/benches/sense_delay_cases.inc
.end
