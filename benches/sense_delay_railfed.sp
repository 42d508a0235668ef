tuplatch sense delay of the rail-fed amplifier: decap charge switches held on, 80 mV at the inputs, 10 fF on DOUT
* The sense-delay bench with the amplifier's charge switches held on (CHG at VSS), so the latch pull-ups are fed
* from the rail through them. Its delay, beside the product's, shows what the decaps give. Stimulus and
* measurement are the sense-delay bench's own, from the file that both decks include.

* The deck instantiates the amplifier's core, not the sense_amp cell, so it reads the core from the cell's
* schematic itself.
.include $ROOT/cells/sense_amp.spice

* the amplifier with its charge switches held on, as the sense_amp cell wraps its core
.subckt sense_amp_railfed INP INN SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VSS
XCORE INP INN SE SEB VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VSS sense_amp_core
.ends

* column 0 as in netlist/column.spice, with the rail-fed amplifier in place of the sense_amp cell
.subckt railfed_column CLK CS0 CS1 CS2 CS3 CAL WE DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT BL0 BLB0
+ VDD VDDSA VSS

xtiming CLK CAL WE PREB EQB WLENB SE SEB WEP VDD VSS timing

* cells of column 0, word lines off
xc_0_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_1_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_2_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_3_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_4_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_5_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_6_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_7_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_8_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_9_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_10_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_11_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_12_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_13_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_14_0 BL0 BLB0 VSS VDD VSS sram_cell
xc_15_0 BL0 BLB0 VSS VDD VSS sram_cell

* precharge and equalize
xpre0 BL0 BLB0 PREB EQB VDD precharge
xpre1 BL1 BLB1 PREB EQB VDD precharge
xpre2 BL2 BLB2 PREB EQB VDD precharge
xpre3 BL3 BLB3 PREB EQB VDD precharge

xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 BLM BLBM VDD VSS colmux
xwrite BLM BLBM DIN WEP VDD VSS write_driver
xcms BLM BLBM PREB CAL VDD VSS cm_step
xsa BLM BLBM SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDDSA VSS sense_amp_railfed

* wire loads, as in the whole read path
CBL0 BL0 VSS 8f
CBLB0 BLB0 VSS 8f
CBL1 BL1 VSS 8f
CBLB1 BLB1 VSS 8f
CBL2 BL2 VSS 8f
CBLB2 BLB2 VSS 8f
CBL3 BL3 VSS 8f
CBLB3 BLB3 VSS 8f
CBLM BLM VSS 3f
CBLBM BLBM VSS 3f
CPREB PREB VSS 3f
CEQB EQB VSS 3f
CWLENB WLENB VSS 8f
CSE SE VSS 2f
CSEB SEB VSS 2f
.ends

xcol clk cs0 cs1 cs2 cs3 cal we din trim0 trim1 trim2 trim3 trim4 trim5 0 dout bl0 blb0 vdd vddsa 0
+ railfed_column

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
