* bitline precharge and equalize
.subckt precharge BL BLB PREB EQB VDD

* pull-ups
* Sized for a written bitline with BLM behind the selected mux (about 37 fF), restored in 0.6 ns at ss_cold
XMPBL BL PREB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMPBLB BLB PREB VDD VDD sg13_lv_pmos w=1.0u l=0.13u

* equalizer
XMEQ BL EQB BLB VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
