* cross-coupled write driver
.subckt write_driver BLM BLBM DIN WEP VDD VSS

* local complements
XMPDI DINB DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNDI DINB DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPWI WEPB WEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNWI WEPB WEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pull-downs, DIN = 1 pulls BLBM
* Drains shared between two fingers keep the load on the sense nodes small during reads.
XMNFOOT TAIL WEP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMNB BLBM DIN TAIL VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XMNT BLM DINB TAIL VSS sg13_lv_nmos w=1.2u l=0.13u ng=2

* cross-coupled hold of the high side
* The header cuts both pull-ups while WEP is low, so the driver floats during reads and precharge.
XMPHEAD HEAD WEPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPT BLM BLBM HEAD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB BLBM BLM HEAD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends
