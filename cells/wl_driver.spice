* word-line driver
.subckt wl_driver ROW WLEN WL VDD VSS

* NAND2
* WLEN is the late input, so it drives the NMOS next to the output. Its devices are the smaller pair,
* because WLEN reaches all sixteen drivers every cycle and its charge is a large part of the read energy.
XMPA WLB ROW VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB WLB WLEN VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMNB WLB WLEN MID VSS sg13_lv_nmos w=0.6u l=0.13u
XMNA MID ROW VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* driver
XMPD WL WLB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMND WL WLB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
