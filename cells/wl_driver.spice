* word-line driver
.subckt wl_driver ROW WLENB WL VDD VSS

* row select complement
* ROW is static through the access, so this inverter switches only when the row changes.
XMRP ROWB ROW VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRN ROWB ROW VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* enable passed to the selected row only
* The row gates the enable instead of meeting it at a NAND, so WLENB sees the junctions of fifteen off pass
* gates and the driver's gate of one row, not sixteen gate pairs. The NMOS starts the word line and the PMOS
* ends it. Both are small because WLENB carries their junctions in every row.
XMTN WLB ROW WLENB VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP WLB ROWB WLENB VDD sg13_lv_pmos w=0.3u l=0.13u

* unselected rows held off
XMHP WLB ROW VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* driver
XMPD WL WLB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMND WL WLB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
