* Calibration and residual-offset bench, shared by the decks that set the logic's output time and the part
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/ctrl_cosim.spice

* supplies: IP, logic drivers
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VDDB vddb 0 {vdd}

* 200 MHz clock, high at the start so that the operating point has the amplifier in reset, first rising edge at 3 ns
VCLK clk_src 0 pulse({vdd} 0 0.475n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* reset released at 1.5 ns, so the search starts at the edge at 3 ns
VRST rst_src 0 pwl(0 0 1.5n 0 1.58n {vdd})
RRST rst_src rst_n 1k

* write enable high and data toggling for the requests registered up to 33 ns
VWE we_src 0 pwl(0 {vdd} 34n {vdd} 34.08n 0)
RWE we_src we 1k
VDIN din_src 0 pwl(0 0 4n 0 4.08n {vdd} 9n {vdd} 9.08n 0 14n 0 14.08n {vdd} 19n {vdd} 19.08n 0
+ 24n 0 24.08n {vdd} 29n {vdd} 29.08n 0)
RDIN din_src din 1k

xctrl clk rst_n 0 0 0 0 0 0 we din dout
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ cs0 cs1 cs2 cs3 cal trim0 trim1 trim2 trim3 trim4 trim5 trimh ready q wr_en wr_data vddb 0 ctrl_cosim
+ clock_to_output={clock_to_output}

xcol clk cs0 cs1 cs2 cs3 cal wr_en wr_data trim0 trim1 trim2 trim3 trim4 trim5 trimh dout bl0 blb0 vdd vddsa 0
+ tuplatch_column
CDOUT dout 0 10f

* split injection: in each access phase a step through a source resistor and a coupling capacitor pulls both
* bitlines down (the read's common mode) and apart (the input). Both levels are zero until the bisection.
* The step follows PREB, so it lands once the precharge is off, which would absorb it, and before SE at every
* corner (SE comes 0.23 ns after the CLK fall at ff_hot).
VLEVP levp 0 0
VLEVN levn 0 0
BINJP injp_src 0 V = v(levp) * min(1, max(0, (v(xcol.preb) - 0.7 * {vdd}) / (0.3 * {vdd})))
RINJP injp_src injp 1k
CINJP injp bl0 10f
BINJN injn_src 0 V = v(levn) * min(1, max(0, (v(xcol.preb) - 0.7 * {vdd}) / (0.3 * {vdd})))
RINJN injn_src injn 1k
CINJN injn blb0 10f

* stored data and the output latch set (DOUT high); the clock starts high, so the amplifier is in reset
.ic v(xcol.xc_0_0.q)={vdd} v(xcol.xc_0_0.qb)=0 v(xcol.xc_1_0.q)=0 v(xcol.xc_1_0.qb)={vdd} v(xcol.xc_2_0.q)={vdd} v(xcol.xc_2_0.qb)=0 v(xcol.xc_3_0.q)=0 v(xcol.xc_3_0.qb)={vdd}
+ v(xcol.xc_4_0.q)={vdd} v(xcol.xc_4_0.qb)=0 v(xcol.xc_5_0.q)=0 v(xcol.xc_5_0.qb)={vdd} v(xcol.xc_6_0.q)={vdd} v(xcol.xc_6_0.qb)=0 v(xcol.xc_7_0.q)=0 v(xcol.xc_7_0.qb)={vdd}
+ v(xcol.xc_8_0.q)={vdd} v(xcol.xc_8_0.qb)=0 v(xcol.xc_9_0.q)=0 v(xcol.xc_9_0.qb)={vdd} v(xcol.xc_10_0.q)={vdd} v(xcol.xc_10_0.qb)=0 v(xcol.xc_11_0.q)=0 v(xcol.xc_11_0.qb)={vdd}
+ v(xcol.xc_12_0.q)={vdd} v(xcol.xc_12_0.qb)=0 v(xcol.xc_13_0.q)=0 v(xcol.xc_13_0.qb)={vdd} v(xcol.xc_14_0.q)={vdd} v(xcol.xc_14_0.qb)=0 v(xcol.xc_15_0.q)=0 v(xcol.xc_15_0.qb)={vdd}
+ v(dout)={vdd}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11 klu
.save v(clk) v(rst_n) v(ready) v(dout) v(xcol.se) v(xcol.blm) v(xcol.blbm)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trimh) v(cal) v(cs0)
* The stop time lies beyond any run: the control section ends the simulation once the bisection is done.
.tran 20p 400n

.control
* ngspice cuts trtol to 1 when XSPICE devices are present. We keep its default of 7 and cap the step at 20 ps
* instead. On six mismatch samples at tt and ss_cold this gave the same codes as runs at reltol=1e-5 and offsets
* within 0.25 mV (one bracket) of theirs, as trtol 1 with a 50 ps cap did, in two thirds of the time. Caps of
* 30 ps and more moved an offset by up to 0.75 mV.
set xtrtol=7
set wr_singlescale
set wr_vecnames
let half = $&vddc / 2
let tenth = $&vddc / 10

* calibration, checked 1 ns after each rising edge from the seventh on
let check_at = 34e-9
let cycles = 0
stop when time > $&check_at
run
while cycles lt 60
  let n = length(time)
  if v(ready)[n-1] gt half
    break
  end
  let check_at = check_at + 5e-9
  let cycles = cycles + 1
  delete all
  stop when time > $&check_at
  resume
end
wrdata calibration.dat clk rst_n ready cal cs0 trim0 trim1 trim2 trim3 trim4 trim5 trimh
let n = length(time)
if v(ready)[n-1] lt half
  echo "error: READY is still low 300 ns after reset release"
  quit 1
end
let magnitude = (v(trim0)[n-1] gt half) + 2*(v(trim1)[n-1] gt half) + 4*(v(trim2)[n-1] gt half) + 8*(v(trim3)[n-1] gt half) + 16*(v(trim4)[n-1] gt half)
let code = magnitude
if v(trim5)[n-1] lt half
  let code = -magnitude
end
echo "code = $&code"

* The logic deselects column 0 in the cycle after READY, so the bisection starts one cycle later.
let stop_at = check_at + 5e-9
delete all
stop when time > $&stop_at
resume

* bisection on the injected difference; the split is measured at the amplifier's inputs as SE starts to rise
* (10% of VDD), before SE's edge couples into them. About a fifth of the difference reaches the inputs, so the
* range is about +/-8 mV there and six steps leave a bracket of about 0.25 mV. The common step puts the inputs
* about 60 mV below VDD at SE, where a read's bitlines are.
let common = 0.45
let reach = 0.04
let low = -reach
let high = reach
let split_low = 0
let split_high = 0
let found_low = 0
let found_high = 0
let split = 0
let step = 0
while step lt 6
  let split_before = split
  let middle = (low + high) / 2
  let drop_p = -(common - middle / 2)
  let drop_n = -(common + middle / 2)
  alter vlevp dc = $&drop_p
  alter vlevn dc = $&drop_n
  let stop_at = stop_at + 5e-9
  delete all
  stop when time > $&stop_at
  resume
  let n = length(time)
  let t_sense = -1
  meas tran t_sense when v(xcol.se)=$&tenth rise=last
  if t_sense lt stop_at - 5e-9
    echo "error: no SE in bisection step $&step"
    quit 1
  end
  meas tran input_p find v(xcol.blm) at=$&t_sense
  meas tran input_n find v(xcol.blbm) at=$&t_sense
  let split = input_p - input_n
  let split_mv = split * 1000
  let below_mv = ($&vddc - (input_p + input_n) / 2) * 1000
  let decision = v(dout)[n-1] gt half
  echo "step $&step: difference $&middle V, split $&split_mv mV, common mode $&below_mv mV below VDD, decision $&decision"
  if decision
    let high = middle
    let split_high = split
    let found_high = 1
  else
    let low = middle
    let split_low = split
    let found_low = 1
  end
  let step = step + 1
end

* A trip point outside the range is reported at the range's end, the larger of two extrapolations from the
* last steps (through zero, and along the last two).
if found_low and found_high
  let offset_mv = abs(split_low + split_high) / 2 * 1000
else
  echo "note: the trip point lies beyond the bisection's range"
  let offset_mv = abs(split) * reach / abs(middle) * 1000
  let along = abs(2 * split - split_before) * 1000
  if along gt offset_mv
    let offset_mv = along
  end
end
echo "offset_mv = $&offset_mv"
echo "input_below_vdd_mv = $&below_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
