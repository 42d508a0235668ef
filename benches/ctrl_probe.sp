ctrl_probe: co-simulated control logic, calibration and a few requests

.include $ROOT/netlist/ctrl_cosim.spice

* Offset and trim step of the sense amplifier stand-in
.param offset_mv=-13.3 lsb_mv=1.6
.csparam vddc={vdd}
.csparam offset_lsb={offset_mv/lsb_mv}

XCTRL CLK RST_N A_ROW0 A_ROW1 A_ROW2 A_ROW3 A_COL0 A_COL1 WE DIN DOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ CS0 CS1 CS2 CS3 CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY Q WR_EN WR_DATA VDDB 0 ctrl_cosim

* Supply of the logic
VDDB VDDB 0 {vdd}

* Clock, first rising edge at 5 ns
VCLK CLK_SRC 0 pulse(0 {vdd} 5n 50p 50p 2.45n 5n)
RCLK CLK_SRC CLK 1k
CCLK CLK 0 5f

* Reset released 1 ns after a falling edge
VRST RST_N_SRC 0 pwl(0 0 13.5n 0 13.55n {vdd})
RRST RST_N_SRC RST_N 1k

* Requests, each changed 1 ns after a rising edge
* Until 46 ns: row 10, column 3, write 1, all to be ignored during the search.
* Then at the edges from 50 ns: write r3c1=1, write r12c2=0, read r3c1, read r12c2, read r5c3,
* write r0c0=1, read r0c0.
VAR0 A_ROW0_SRC 0 pwl(0 0 46n 0 46.05n {vdd} 51n {vdd} 51.05n 0 56n 0 56.05n {vdd} 61n {vdd}
+ 61.05n 0 66n 0 66.05n {vdd} 71n {vdd} 71.05n 0)
VAR1 A_ROW1_SRC 0 pwl(0 {vdd} 51n {vdd} 51.05n 0 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0)
VAR2 A_ROW2_SRC 0 pwl(0 0 51n 0 51.05n {vdd} 56n {vdd} 56.05n 0 61n 0 61.05n {vdd} 71n {vdd}
+ 71.05n 0)
VAR3 A_ROW3_SRC 0 pwl(0 {vdd} 46n {vdd} 46.05n 0 51n 0 51.05n {vdd} 56n {vdd} 56.05n 0 61n 0
+ 61.05n {vdd} 66n {vdd} 66.05n 0)
VAC0 A_COL0_SRC 0 pwl(0 {vdd} 51n {vdd} 51.05n 0 56n 0 56.05n {vdd} 61n {vdd} 61.05n 0 66n 0
+ 66.05n {vdd} 71n {vdd} 71.05n 0)
VAC1 A_COL1_SRC 0 pwl(0 {vdd} 46n {vdd} 46.05n 0 51n 0 51.05n {vdd} 56n {vdd} 56.05n 0 61n 0
+ 61.05n {vdd} 71n {vdd} 71.05n 0)
VWE WE_SRC 0 pwl(0 {vdd} 56n {vdd} 56.05n 0 71n 0 71.05n {vdd} 76n {vdd} 76.05n 0)
VDIN DIN_SRC 0 pwl(0 {vdd} 51n {vdd} 51.05n 0 71n 0 71.05n {vdd} 76n {vdd} 76.05n 0)
RAR0 A_ROW0_SRC A_ROW0 1k
RAR1 A_ROW1_SRC A_ROW1 1k
RAR2 A_ROW2_SRC A_ROW2 1k
RAR3 A_ROW3_SRC A_ROW3 1k
RAC0 A_COL0_SRC A_COL0 1k
RAC1 A_COL1_SRC A_COL1 1k
RWE WE_SRC WE 1k
RDIN DIN_SRC DIN 1k

* Sense amplifier stand-in
* In calibration it decides from the offset and the trim read back from the logic's buffered
* outputs. Otherwise it returns the read data below, set after each falling edge. The decision
* settles right after the trim moves, which is earlier than the latch does, so the logic's
* hold time is tested harder than in the circuit.
VREAD READ_DATA 0 pwl(0 0 62.8n 0 62.85n {vdd} 67.8n {vdd} 67.85n 0 72.8n 0 72.85n {vdd}
+ 77.8n {vdd} 77.85n 0 82.8n 0 82.85n {vdd})
BSA DOUT_SRC 0 V = v(CAL) > {vdd/2}
+ ? {vdd} * ({offset_mv} - {lsb_mv} * (v(TRIM5) > {vdd/2} ? 1 : -1)
+   * ((v(TRIM0) > {vdd/2}) + 2 * (v(TRIM1) > {vdd/2}) + 4 * (v(TRIM2) > {vdd/2})
+   + 8 * (v(TRIM3) > {vdd/2}) + 16 * (v(TRIM4) > {vdd/2})) > 0)
+ : v(READ_DATA)
RDOUT DOUT_SRC DOUT 1k
CDOUT DOUT 0 10f

* Loads of the buffered outputs
CROW0 ROW0 0 5f
CROW1 ROW1 0 5f
CROW2 ROW2 0 5f
CROW3 ROW3 0 5f
CROW4 ROW4 0 5f
CROW5 ROW5 0 5f
CROW6 ROW6 0 5f
CROW7 ROW7 0 5f
CROW8 ROW8 0 5f
CROW9 ROW9 0 5f
CROW10 ROW10 0 5f
CROW11 ROW11 0 5f
CROW12 ROW12 0 5f
CROW13 ROW13 0 5f
CROW14 ROW14 0 5f
CROW15 ROW15 0 5f
CCS0 CS0 0 5f
CCS1 CS1 0 5f
CCS2 CS2 0 5f
CCS3 CS3 0 5f
CCAL CAL 0 5f
CTRIM0 TRIM0 0 5f
CTRIM1 TRIM1 0 5f
CTRIM2 TRIM2 0 5f
CTRIM3 TRIM3 0 5f
CTRIM4 TRIM4 0 5f
CTRIM5 TRIM5 0 5f
CREADY READY 0 5f
CQ Q 0 5f
CWR_EN WR_EN 0 5f
CWR_DATA WR_DATA 0 5f

.tran 10p 88n

.control
save CLK RST_N DOUT ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13
+ ROW14 ROW15 CS0 CS1 CS2 CS3 CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY Q WR_EN WR_DATA i(VDDB)
run

* Timing of the outputs
let half = vddc/2
meas tran t_ready when v(READY)=$&half rise=1
meas tran t_clk_row3 trig v(CLK) val=$&half rise=10 targ v(ROW3) val=$&half rise=1
let calibration_clocks = floor((t_ready - 15e-9) / 5e-9) + 1
let clk_to_row_ps = t_clk_row3 * 1e12
echo "calibration_clocks = $&calibration_clocks"
echo "clk_to_row_ps = $&clk_to_row_ps"

* Quiet supply current of the logic's buffers and threshold divider, between edges
meas tran logic_quiet_current avg i(VDDB) from=41n to=44n
let logic_quiet_ua = -logic_quiet_current * 1e6
echo "logic_quiet_ua = $&logic_quiet_ua"

* Levels 2 ns after each rising edge, on a uniform time grid
* linearize opens a new plot, which holds no scalar of the old one, so half is made again
linearize
let half = vddc/2
let vtime = time
let step = vtime[1] - vtime[0]

* Reset, then the search from the first edge after release
foreach at 12 17 22 27 32 37 42 47
  let index = floor($at * 1e-9 / step + 0.5)
  let edge_ns = $at - 2
  let magnitude = (v(TRIM0)[index] gt half) + 2 * (v(TRIM1)[index] gt half) + 4 * (v(TRIM2)[index] gt half) + 8 * (v(TRIM3)[index] gt half) + 16 * (v(TRIM4)[index] gt half)
  let sign = v(TRIM5)[index] gt half
  let code = magnitude * (2 * sign - 1)
  let cal_level = v(CAL)[index] gt half
  let ready_level = v(READY)[index] gt half
  let wr_en_level = v(WR_EN)[index] gt half
  let rows_high = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let rows_high = rows_high + (v(ROW$bit)[index] gt half)
  end
  let columns = (v(CS0)[index] gt half) + 2 * (v(CS1)[index] gt half) + 4 * (v(CS2)[index] gt half) + 8 * (v(CS3)[index] gt half)
  echo "edge at $&edge_ns ns: trim5 $&sign, magnitude $&magnitude, cal $&cal_level, ready $&ready_level, cs mask $&columns, wr_en $&wr_en_level, rows high $&rows_high"
end
let trim_code = code
let trim_expected = offset_lsb gt 0 ? ceil(offset_lsb) - 1 : -floor(-offset_lsb)
echo "trim_code = $&trim_code"
echo "trim_expected = $&trim_expected"

* Requests
foreach at 52 57 62 67 72 77 82 87
  let index = floor($at * 1e-9 / step + 0.5)
  let edge_ns = $at - 2
  let rows_high = 0
  let row_index = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = v(ROW$bit)[index] gt half
    let rows_high = rows_high + level
    let row_index = row_index + $bit * level
  end
  let columns_high = 0
  let column_index = 0
  foreach bit 0 1 2 3
    let level = v(CS$bit)[index] gt half
    let columns_high = columns_high + level
    let column_index = column_index + $bit * level
  end
  let wr_en_level = v(WR_EN)[index] gt half
  let wr_data_level = v(WR_DATA)[index] gt half
  let q_level = v(Q)[index] gt half
  echo "edge at $&edge_ns ns: row $&row_index of $&rows_high high, column $&column_index of $&columns_high high, wr_en $&wr_en_level, wr_data $&wr_data_level, q $&q_level"
end
.endc

.end
