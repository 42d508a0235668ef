tuplatch calibration and residual offset: one search after reset, then the input bisected with the code frozen
* Column 0 with its timing and sense amplifier, and the logic co-simulated. Write enable is held high through the
* calibration, with changing data, because requests before READY must be ignored. After READY the logic keeps
* the code, and the bench bisects the split at the read's common mode, one decision a cycle.

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/ctrl_cosim.spice

* supplies: IP, logic drivers
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VDDB vddb 0 {vdd}

* 200 MHz clock, first rising edge at 5 ns
VCLK clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* reset released at 11 ns, so the search starts at the edge at 15 ns
VRST rst_src 0 pwl(0 0 11n 0 11.08n {vdd})
RRST rst_src rst_n 1k

* write enable high for the requests registered up to 40 ns, data toggling each cycle
VWE we_src 0 pwl(0 {vdd} 41n {vdd} 41.08n 0)
RWE we_src we 1k
VDIN din_src 0 pulse(0 {vdd} 6n 80p 80p 4.92n 10n)
RDIN din_src din 1k

xctrl clk rst_n 0 0 0 0 0 0 we din dout
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ cs0 cs1 cs2 cs3 cal trim0 trim1 trim2 trim3 trim4 trim5 ready q wr_en wr_data vddb 0 ctrl_cosim

xcol clk cs0 cs1 cs2 cs3 cal wr_en wr_data trim0 trim1 trim2 trim3 trim4 trim5 dout bl0 blb0 vdd vddsa 0
+ tuplatch_column
CDOUT dout 0 10f

* split injection: in each access phase a step through a source resistor and a coupling capacitor pulls both
* bitlines down (the read's common mode) and apart (the input). Both steps are zero during the calibration.
* The step comes 0.25 ns after the CLK fall, once the precharge is off, or the precharge would absorb it.
VINJP injp_src 0 pulse(0 0 7.75n 50p 50p 2.1n 5n)
RINJP injp_src injp 1k
CINJP injp bl0 10f
VINJN injn_src 0 pulse(0 0 7.75n 50p 50p 2.1n 5n)
RINJN injn_src injn 1k
CINJN injn blb0 10f

* stored data, the output latch, and the amplifier in its reset state (D nodes at VDD, Q and QB held low while SE
* is low), so that the operating point has no balanced latch to settle
.ic v(xcol.xc_0_0.q)={vdd} v(xcol.xc_0_0.qb)=0 v(xcol.xc_1_0.q)=0 v(xcol.xc_1_0.qb)={vdd} v(xcol.xc_2_0.q)={vdd} v(xcol.xc_2_0.qb)=0 v(xcol.xc_3_0.q)=0 v(xcol.xc_3_0.qb)={vdd}
+ v(xcol.xc_4_0.q)={vdd} v(xcol.xc_4_0.qb)=0 v(xcol.xc_5_0.q)=0 v(xcol.xc_5_0.qb)={vdd} v(xcol.xc_6_0.q)={vdd} v(xcol.xc_6_0.qb)=0 v(xcol.xc_7_0.q)=0 v(xcol.xc_7_0.qb)={vdd}
+ v(xcol.xc_8_0.q)={vdd} v(xcol.xc_8_0.qb)=0 v(xcol.xc_9_0.q)=0 v(xcol.xc_9_0.qb)={vdd} v(xcol.xc_10_0.q)={vdd} v(xcol.xc_10_0.qb)=0 v(xcol.xc_11_0.q)=0 v(xcol.xc_11_0.qb)={vdd}
+ v(xcol.xc_12_0.q)={vdd} v(xcol.xc_12_0.qb)=0 v(xcol.xc_13_0.q)=0 v(xcol.xc_13_0.qb)={vdd} v(xcol.xc_14_0.q)={vdd} v(xcol.xc_14_0.qb)=0 v(xcol.xc_15_0.q)=0 v(xcol.xc_15_0.qb)={vdd}
+ v(xcol.xsa.xcore.ql)={vdd} v(xcol.xsa.xcore.qlb)=0 v(xcol.xsa.xcore.dp)={vdd} v(xcol.xsa.xcore.dn)={vdd}
+ v(xcol.xsa.xcore.q)=0 v(xcol.xsa.xcore.qb)=0

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(clk) v(rst_n) v(ready) v(dout) v(xcol.se) v(xcol.blm) v(xcol.blbm)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.tran 50p 130n

.control
set wr_singlescale
set wr_vecnames
let half = $&vddc / 2

* calibration, to the precharge of cycle 11 (edge at 60 ns)
stop when time > 61n
run
let n = length(time)
if v(ready)[n-1] lt half
  echo "error: READY is low 50 ns after reset release"
  let code = 99
else
  let magnitude = (v(trim0)[n-1] gt half) + 2*(v(trim1)[n-1] gt half) + 4*(v(trim2)[n-1] gt half) + 8*(v(trim3)[n-1] gt half) + 16*(v(trim4)[n-1] gt half)
  let code = magnitude
  if v(trim5)[n-1] lt half
    let code = -magnitude
  end
end
echo "code = $&code"

* bisection on the injected difference; the split is measured at the amplifier's inputs when SE rises
let common = 0.25
let low = -0.4
let high = 0.4
let split_low = -0.1
let split_high = 0.1
let stop_at = 61e-9
let step = 0
while step lt 12
  let middle = (low + high) / 2
  let drop_p = -(common - middle / 2)
  let drop_n = -(common + middle / 2)
  alter @vinjp[pulse] = [ 0 $&drop_p 7.75n 50p 50p 2.1n 5n ]
  alter @vinjn[pulse] = [ 0 $&drop_n 7.75n 50p 50p 2.1n 5n ]
  delete all
  let stop_at = stop_at + 5e-9
  stop when time > $&stop_at
  resume
  let n = length(time)
  meas tran t_sense when v(xcol.se)=$&half rise=last
  meas tran input_p find v(xcol.blm) at=$&t_sense
  meas tran input_n find v(xcol.blbm) at=$&t_sense
  let split = input_p - input_n
  if v(dout)[n-1] gt half
    let high = middle
    let split_high = split
  else
    let low = middle
    let split_low = split
  end
  let step = step + 1
end
let offset_mv = abs(split_low + split_high) / 2 * 1000
echo "offset_mv = $&offset_mv"
wrdata calibration.dat clk rst_n ready
.endc
.end
