* tuplatch read path: timing, word-line drivers, array, precharge, column mux, write driver, common-mode step,
* sense amplifier
* Wire loads here are estimates at 0.2 fF/um of routed metal; the leaf blocks hold none.

.subckt tuplatch CLK ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ CS0 CS1 CS2 CS3 CAL WE DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VDDT VDDSA VSS

* clock phases and sense enable, on a supply pin of their own like the amplifier
xtiming CLK CAL WE PREB EQB WLENB SE SEB WEP VDDT VSS timing

* word-line drivers
xwl0 ROW0 WLENB WL0 VDD VSS wl_driver
xwl1 ROW1 WLENB WL1 VDD VSS wl_driver
xwl2 ROW2 WLENB WL2 VDD VSS wl_driver
xwl3 ROW3 WLENB WL3 VDD VSS wl_driver
xwl4 ROW4 WLENB WL4 VDD VSS wl_driver
xwl5 ROW5 WLENB WL5 VDD VSS wl_driver
xwl6 ROW6 WLENB WL6 VDD VSS wl_driver
xwl7 ROW7 WLENB WL7 VDD VSS wl_driver
xwl8 ROW8 WLENB WL8 VDD VSS wl_driver
xwl9 ROW9 WLENB WL9 VDD VSS wl_driver
xwl10 ROW10 WLENB WL10 VDD VSS wl_driver
xwl11 ROW11 WLENB WL11 VDD VSS wl_driver
xwl12 ROW12 WLENB WL12 VDD VSS wl_driver
xwl13 ROW13 WLENB WL13 VDD VSS wl_driver
xwl14 ROW14 WLENB WL14 VDD VSS wl_driver
xwl15 ROW15 WLENB WL15 VDD VSS wl_driver

* cells
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 VDD VSS array16x4

* precharge and equalize
xpre0 BL0 BLB0 PREB EQB VDD precharge
xpre1 BL1 BLB1 PREB EQB VDD precharge
xpre2 BL2 BLB2 PREB EQB VDD precharge
xpre3 BL3 BLB3 PREB EQB VDD precharge

* column select and write
xmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 BLM BLBM VDD VSS colmux
xwrite BLM BLBM DIN WEP VDD VSS write_driver
xcms BLM BLBM PREB CAL VDD VSS cm_step

* sense amplifier on its own supply pin, so that its share of the read energy can be measured
xsa BLM BLBM SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDDSA VSS sense_amp

* wire loads
* PREB and EQB run across four columns (15 um), WLENB along sixteen drivers (40 um), SE to the amplifier (10 um)
CBLM BLM VSS 3f
CBLBM BLBM VSS 3f
CPREB PREB VSS 3f
CEQB EQB VSS 3f
CWLENB WLENB VSS 8f
CSE SE VSS 2f
CSEB SEB VSS 2f
.ends
