* Column 0 of tuplatch with its timing, write driver, common-mode step and sense amplifier, for calibration and
* offset benches
* Word lines are held at VSS, so the cells only load and leak. Columns 1 to 3 keep their precharge and wire.

.subckt tuplatch_column CLK CS0 CS1 CS2 CS3 CAL WE DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT BL0 BLB0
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
xsa BLM BLBM SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDDSA VSS sense_amp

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
