* 4:1 transmission-gate column mux
.subckt colmux BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CS0 CS1 CS2 CS3 BLM BLBM VDD VSS

* local select complements
XMPI0 CSB0 CS0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNI0 CSB0 CS0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPI1 CSB1 CS1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNI1 CSB1 CS1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPI2 CSB2 CS2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNI2 CSB2 CS2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPI3 CSB3 CS3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMNI3 CSB3 CS3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pass gates
* A read sits within 100 mV of VDD, where only the PMOS conducts, so it sets R x C_BLM and is wide.
* Two fingers with the shared drain on the sense node halve the junctions that all four columns put on
* BLM and BLBM. The NMOS only finishes a write to 0 V and stays small.
XMNT0 BLM CS0 BL0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPT0 BLM CSB0 BL0 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNT1 BLM CS1 BL1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPT1 BLM CSB1 BL1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNT2 BLM CS2 BL2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPT2 BLM CSB2 BL2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNT3 BLM CS3 BL3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPT3 BLM CSB3 BL3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNC0 BLBM CS0 BLB0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPC0 BLBM CSB0 BLB0 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNC1 BLBM CS1 BLB1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPC1 BLBM CSB1 BLB1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNC2 BLBM CS2 BLB2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPC2 BLBM CSB2 BLB2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMNC3 BLBM CS3 BLB3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XMPC3 BLBM CSB3 BLB3 VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends
