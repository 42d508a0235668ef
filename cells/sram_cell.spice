* 6T SRAM bit cell
.subckt sram_cell BL BLB WL VDD VSS

* Pull-down to pass-gate ratio 1.5 keeps the read bump under the trip point at fs_hot.
* Pass-gate to pull-up ratio 2 lets the write win at sf_cold.

* Q side
XMPDQ Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMPUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPGQ BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u

* QB side
XMPDQB QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMPUQB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPGQB BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
