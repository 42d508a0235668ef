* The whole read path in its bench: supplies, clock, request drivers, co-simulated logic and the 10 fF load.
* A deck that includes it supplies the request table as the digital vector stimulus (rst_n, a_row0..3,
* a_col0..1, we, din) and the cells' initial state.

.include $ROOT/netlist/tuplatch.spice
.include $ROOT/netlist/array16x4.spice
.include $ROOT/netlist/ctrl_cosim.spice

* supplies: the IP's column, timing block and sense amplifier, and the logic drivers
VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
VSA vddsa 0 {vdd}
VDDB vddb 0 {vdd}

* 200 MHz clock, first rising edge at 5 ns, through its source impedance
VCLK clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* requests: real edges, source impedance
adrive [rst_n_d a_row0_d a_row1_d a_row2_d a_row3_d a_col0_d a_col1_d we_d din_d]
+ [rst_n_s a_row0_s a_row1_s a_row2_s a_row3_s a_col0_s a_col1_s we_s din_s] bench_driver
.model bench_driver dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p input_load=1e-15)
RRST rst_n_s rst_n 1k
RROW0 a_row0_s a_row0 1k
RROW1 a_row1_s a_row1 1k
RROW2 a_row2_s a_row2 1k
RROW3 a_row3_s a_row3 1k
RCOL0 a_col0_s a_col0 1k
RCOL1 a_col1_s a_col1 1k
RWE we_s we 1k
RDIN din_s din 1k

* logic, co-simulated, with its output buffers
xctrl clk rst_n a_row0 a_row1 a_row2 a_row3 a_col0 a_col1 we din dout
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ cs0 cs1 cs2 cs3 cal trim0 trim1 trim2 trim3 trim4 trim5 trimh ready q wr_en wr_data vddb 0 ctrl_cosim

* read path
xtop clk row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ cs0 cs1 cs2 cs3 cal wr_en wr_data trim0 trim1 trim2 trim3 trim4 trim5 trimh dout vdd vddt vddsa 0 tuplatch
CDOUT dout 0 10f
