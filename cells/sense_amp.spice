* decap-assisted latch sense amplifier with capacitive offset trim

.subckt sense_amp_core INP INN SE SEB CHG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT VDD VSS

* stage 1 input pair and tail
XMTAIL TAIL SE VSS VSS sg13_lv_nmos w={wtail} l=0.13u mm_ok={mmo}
XMINP DP INP TAIL VSS sg13_lv_nmos w={win} l={lin} mm_ok={mmp}
XMINN DN INN TAIL VSS sg13_lv_nmos w={win} l={lin} mm_ok={mmp}

* D node load
XMLP VSS DP VSS VSS sg13_lv_nmos w={wdl} l={ldl} mm_ok={mmo}
XMLN VSS DN VSS VSS sg13_lv_nmos w={wdl} l={ldl} mm_ok={mmo}

* stage 1 reset
XMRP DP SE VDD VDD sg13_lv_pmos w={wrst} l=0.13u mm_ok={mmo}
XMRN DN SE VDD VDD sg13_lv_pmos w={wrst} l=0.13u mm_ok={mmo}

* decap charge switches
XMCP CDP CHG VDD VDD sg13_lv_pmos w=0.5u l=0.13u mm_ok={mmo}
XMCN CDN CHG VDD VDD sg13_lv_pmos w=0.5u l=0.13u mm_ok={mmo}

* decaps
XCDP CDP VSS cap_cmim w={cdw} l={cdw}
XCDN CDN VSS cap_cmim w={cdw} l={cdw}

* latch headers
XMHP VLP SEB CDP VDD sg13_lv_pmos w={wh} l=0.13u mm_ok={mmo}
XMHN VLN SEB CDN VDD sg13_lv_pmos w={wh} l=0.13u mm_ok={mmo}

* stage 2 latch
XMPQ Q QB VLP VDD sg13_lv_pmos w={wlp} l=0.13u mm_ok={mml}
XMNQ Q QB VSS VSS sg13_lv_nmos w={wln} l=0.13u mm_ok={mml}
XMPQB QB Q VLN VDD sg13_lv_pmos w={wlp} l=0.13u mm_ok={mml}
XMNQB QB Q VSS VSS sg13_lv_nmos w={wln} l=0.13u mm_ok={mml}

* parallel pull paths
XMDQ Q DP VSS VSS sg13_lv_nmos w={wdq} l={ldq} mm_ok={mmd}
XMDQB QB DN VSS VSS sg13_lv_nmos w={wdq} l={ldq} mm_ok={mmd}

* latch node buffers
XMBQP QI Q VDD VDD sg13_lv_pmos w={wbp} l=0.13u mm_ok={mmo}
XMBQN QI Q VSS VSS sg13_lv_nmos w={wbn} l=0.13u mm_ok={mmo}
XMBQBP QIB QB VDD VDD sg13_lv_pmos w={wbp} l=0.13u mm_ok={mmo}
XMBQBN QIB QB VSS VSS sg13_lv_nmos w={wbn} l=0.13u mm_ok={mmo}

* output SR latch
XMSP1 QL QI VDD VDD sg13_lv_pmos w={wsp} l=0.13u mm_ok={mmo}
XMSP2 QL QLB VDD VDD sg13_lv_pmos w={wsp} l=0.13u mm_ok={mmo}
XMSN1 QL QI SX VSS sg13_lv_nmos w={wsn} l=0.13u mm_ok={mmo}
XMSN2 SX QLB VSS VSS sg13_lv_nmos w={wsn} l=0.13u mm_ok={mmo}
XMRP1 QLB QIB VDD VDD sg13_lv_pmos w={wsp} l=0.13u mm_ok={mmo}
XMRP2 QLB QL VDD VDD sg13_lv_pmos w={wsp} l=0.13u mm_ok={mmo}
XMRN1 QLB QIB RX VSS sg13_lv_nmos w={wsn} l=0.13u mm_ok={mmo}
XMRN2 RX QL VSS VSS sg13_lv_nmos w={wsn} l=0.13u mm_ok={mmo}

* output driver
XMOP DOUT QLB VDD VDD sg13_lv_pmos w={wop} l=0.13u mm_ok={mmo}
XMON DOUT QLB VSS VSS sg13_lv_nmos w={won} l=0.13u mm_ok={mmo}

* trim decode
XMS5P TRIM5B TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMS5N TRIM5B TRIM5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMB0P T0B TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMB0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMB1P T1B TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMB1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMB2P T2B TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMB2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMB3P T3B TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMB3N T3B TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMB4P T4B TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u mm_ok={mmo}
XMB4N T4B TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XEP0 TP0 T0B TRIM5B VDD VSS trim_driver
XEP1 TP1 T1B TRIM5B VDD VSS trim_driver
XEP2 TP2 T2B TRIM5B VDD VSS trim_driver
XEP3 TP3 T3B TRIM5B VDD VSS trim_driver
XEP4 TP4 T4B TRIM5B VDD VSS trim_driver
XEN0 TN0 T0B TRIM5 VDD VSS trim_driver
XEN1 TN1 T1B TRIM5 VDD VSS trim_driver
XEN2 TN2 T2B TRIM5 VDD VSS trim_driver
XEN3 TN3 T3B TRIM5 VDD VSS trim_driver
XEN4 TN4 T4B TRIM5 VDD VSS trim_driver

* trim units
* DP side
XMUP4_0 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_1 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_2 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_3 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_4 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_5 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_6 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_7 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_8 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_9 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_10 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_11 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_12 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_13 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_14 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP4_15 TP4 DP TP4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_0 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_1 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_2 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_3 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_4 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_5 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_6 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP3_7 TP3 DP TP3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP2_0 TP2 DP TP2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP2_1 TP2 DP TP2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP2_2 TP2 DP TP2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP2_3 TP2 DP TP2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP1_0 TP1 DP TP1 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP1_1 TP1 DP TP1 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUP0_0 TP0 DP TP0 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
* DN side
XMUN4_0 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_1 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_2 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_3 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_4 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_5 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_6 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_7 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_8 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_9 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_10 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_11 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_12 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_13 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_14 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN4_15 TN4 DN TN4 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_0 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_1 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_2 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_3 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_4 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_5 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_6 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN3_7 TN3 DN TN3 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN2_0 TN2 DN TN2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN2_1 TN2 DN TN2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN2_2 TN2 DN TN2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN2_3 TN2 DN TN2 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN1_0 TN1 DN TN1 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN1_1 TN1 DN TN1 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
XMUN0_0 TN0 DN TN0 VSS sg13_lv_nmos w={uw} l={ul} mm_ok={mmu}
.ends

.subckt trim_driver Y A B VDD VSS
XMPA X1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u mm_ok={mmo}
XMPB EN B X1 VDD sg13_lv_pmos w=0.6u l=0.13u mm_ok={mmo}
XMNA EN A VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMNB EN B VSS VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok={mmo}
XMPO Y EN VDD VDD sg13_lv_pmos w={wtp} l=0.13u mm_ok={mmo}
XMNO Y EN VSS VSS sg13_lv_nmos w={wtn} l=0.13u mm_ok={mmo}
.ends

.subckt sense_amp INP INN SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT VDD VSS
XCORE INP INN SE SEB SE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT VDD VSS sense_amp_core
.ends
