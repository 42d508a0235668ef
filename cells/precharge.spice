* bitline precharge and equalize
.subckt precharge BL BLB PREB EQB VDD

* pull-ups
* PREB swings every cycle, so they are only as wide as a written bitline with BLM behind the selected mux
* (about 37 fF) needs: restored to within 10 mV in 1.0 ns at ss_cold, inside the 1.5 ns budget.
XMPBL BL PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMPBLB BLB PREB VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* equalizer
XMEQ BL EQB BLB VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
