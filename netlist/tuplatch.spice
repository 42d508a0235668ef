* tuplatch read path: timing, word-line drivers, array, precharge, column mux, write driver, sense amplifier
* Wire loads here are estimates at 0.2 fF/um of routed metal; the leaf blocks hold none.

.subckt tuplatch CLK ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ CS0 CS1 CS2 CS3 CAL WE DIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VDDSA VSS

* clock phases and sense enable
xtiming CLK CAL WE PREB EQB WLEN SE SEB WEP VDD VSS timing

* word-line drivers
xwl0 ROW0 WLEN WL0 VDD VSS wl_driver
xwl1 ROW1 WLEN WL1 VDD VSS wl_driver
xwl2 ROW2 WLEN WL2 VDD VSS wl_driver
xwl3 ROW3 WLEN WL3 VDD VSS wl_driver
xwl4 ROW4 WLEN WL4 VDD VSS wl_driver
xwl5 ROW5 WLEN WL5 VDD VSS wl_driver
xwl6 ROW6 WLEN WL6 VDD VSS wl_driver
xwl7 ROW7 WLEN WL7 VDD VSS wl_driver
xwl8 ROW8 WLEN WL8 VDD VSS wl_driver
xwl9 ROW9 WLEN WL9 VDD VSS wl_driver
xwl10 ROW10 WLEN WL10 VDD VSS wl_driver
xwl11 ROW11 WLEN WL11 VDD VSS wl_driver
xwl12 ROW12 WLEN WL12 VDD VSS wl_driver
xwl13 ROW13 WLEN WL13 VDD VSS wl_driver
xwl14 ROW14 WLEN WL14 VDD VSS wl_driver
xwl15 ROW15 WLEN WL15 VDD VSS wl_driver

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

* sense amplifier on its own supply pin, so that its share of the read energy can be measured
xsa BLM BLBM SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDDSA VSS sense_amp

* wire loads
* PREB and EQB run across four columns (15 um), WLEN along sixteen drivers (40 um), SE to the amplifier (10 um)
CBLM BLM VSS 3f
CBLBM BLBM VSS 3f
CPREB PREB VSS 3f
CEQB EQB VSS 3f
CWLEN WLEN VSS 8f
CSE SE VSS 2f
CSEB SEB VSS 2f
.ends
