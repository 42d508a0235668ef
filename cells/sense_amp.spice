* decap-assisted latch sense amplifier with capacitive offset trim

.subckt sense_amp_core INP INN SE SEB CHG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VSS

* stage 1 input pair and tail
* 1.5 um2 a side for a pre-trim offset sigma near 8 mV with stage 2's share (sa_offset, 16 samples at tt).
* Wide and short, so the pair runs near weak inversion: more gain before stage 2 takes over, and a trim
* step that follows kT/q more than the overdrive.
XMTAIL TAIL SE VSS VSS sg13_lv_nmos w=1u l=0.13u
XMINP DP INP TAIL VSS sg13_lv_nmos w=6u l=0.25u ng=2
XMINN DN INN TAIL VSS sg13_lv_nmos w=6u l=0.25u ng=2

* stage 1 reset
XMRP DP SE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMRN DN SE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* decap charge switches
XMCP CDP CHG VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMCN CDN CHG VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* decaps
* cap_cmim 8 x 8 um, about 100 fF each: the latch's decision charge comes from here.
XCDP CDP VSS cap_cmim w=8u l=8u
XCDN CDN VSS cap_cmim w=8u l=8u

* latch headers
* Cut the latch's pull-ups from the decaps while SE is low, so the reset latch draws nothing.
XMHP VLP SEB CDP VDD sg13_lv_pmos w=2u l=0.13u
XMHN VLN SEB CDN VDD sg13_lv_pmos w=2u l=0.13u

* stage 2 latch
* Near its trip point the latch sits at mid-rail, where at ss_cold both devices barely conduct. Long, weak
* NMOS keep that point high enough for the PMOS to regenerate. Q and QB must stay short: every fF on them
* widens the band of inputs that the latch leaves undecided at the end of an access (sa_hysteresis). The
* PMOS are 0.2 um long, because the kit's length mismatch of a few nm weighs heavily on a 0.13 um device.
XMPQ Q QB VLP VDD sg13_lv_pmos w=1.8u l=0.2u
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMPQB QB Q VLN VDD sg13_lv_pmos w=1.8u l=0.2u
XMNQB QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* parallel pull paths
* Hold Q and QB low until the D nodes fall. Four times the area of a minimum device, because their
* mismatch reaches the input divided only by stage 1's gain (6.6 mV of sigma at 0.6/0.13, 3.5 mV here).
XMDQ Q DP VSS VSS sg13_lv_nmos w=1.2u l=0.26u
XMDQB QB DN VSS VSS sg13_lv_nmos w=1.2u l=0.26u

* latch node buffers
* Three inverters between Q and the output driver, because DOUT falls at SE after a 1 and one inverter let
* that edge couple back into the deciding latch: a trip point 4 mV lower after a 1 than after a 0 at ff_hot
* (sa_hysteresis). QB's chain carries the same loads.
XMBQP QI Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBQN QI Q VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMBQBP QIB QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBQBN QIB QB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMQ2P QN QI VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMQ2N QN QI VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMQ2BP QBN QIB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMQ2BN QBN QIB VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMQ3P QD QN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMQ3N QD QN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMQ3BP QBD QBN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMQ3BN QBD QBN VSS VSS sg13_lv_nmos w=1u l=0.13u

* output driver
* While SE is high DOUT follows Q: it is pulled low as SE rises and pulled high once Q wins. A latch that has
* not resolved by the end of the access therefore reads 0 whatever the last decision was, which the trim
* cancels as offset, where a held DOUT made the decision stick (sa_hysteresis).
XMOP DOUT QD VDD VDD sg13_lv_pmos w=2u l=0.13u
XMON DOUT QD XON VSS sg13_lv_nmos w=1.6u l=0.13u
XMOE XON SE VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* QBD's load, equal to QD's
XMDBP VDD QBD VDD VDD sg13_lv_pmos w=2u l=0.13u
XMDBN VSS QBD VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* keeper, holds DOUT while SE is low
XMKAP QLB DOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKAN QLB DOUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMKBP DOUT QLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMKBN DOUT QLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* trim decode
* TPk and TNk go low, which turns their units on, for a set bit on the side that TRIM5 selects.
* In calibration a new code may reach the pins 1.2 ns after the rising edge, the logic's budget, and the lines
* must switch and the D nodes recover from the units' channel charge before SE. T4B and TRIM5B carry about
* 20 fF of wiring to both sides, so the inverters are 1.2/0.6 um.
XMS5P TRIM5B TRIM5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMS5N TRIM5B TRIM5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB0P T0B TRIM0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMB0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB1P T1B TRIM1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMB1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB2P T2B TRIM2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMB2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB3P T3B TRIM3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMB3N T3B TRIM3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB4P T4B TRIM4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMB4N T4B TRIM4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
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

* rounding half unit
* The logic asserts TRIMH during the magnitude search only. It enables the half unit on the side that TRIM5
* leaves off, which adds to the offset, and the search then ends at the code nearest the offset instead of the
* one below it.
XMSHP THB TRIMH VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMSHN THB TRIMH VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XEPH TPH THB TRIM5 VDD VSS trim_driver
XENH TNH THB TRIM5B VDD VSS trim_driver

* trim units
* NMOS capacitors, gate on the D node, channel tied to the driver: on when the driver is low.
* 0.19 x 0.34 um each, 31 a side, for 30 mV of reach at ss_cold with the inputs on the bitlines, where the
* common-mode kick of the decision lowers the trim step a quarter below that with stiff inputs (sense_delay).
* The units repeat one device, 1-2-4-8-16 on each side, so they match.
* DP side
XMUP4_0 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_1 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_2 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_3 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_4 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_5 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_6 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_7 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_8 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_9 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_10 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_11 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_12 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_13 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_14 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP4_15 TP4 DP TP4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_0 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_1 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_2 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_3 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_4 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_5 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_6 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP3_7 TP3 DP TP3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP2_0 TP2 DP TP2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP2_1 TP2 DP TP2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP2_2 TP2 DP TP2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP2_3 TP2 DP TP2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP1_0 TP1 DP TP1 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP1_1 TP1 DP TP1 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUP0_0 TP0 DP TP0 VSS sg13_lv_nmos w=0.19u l=0.34u
* DN side
XMUN4_0 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_1 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_2 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_3 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_4 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_5 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_6 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_7 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_8 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_9 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_10 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_11 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_12 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_13 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_14 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN4_15 TN4 DN TN4 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_0 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_1 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_2 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_3 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_4 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_5 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_6 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN3_7 TN3 DN TN3 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN2_0 TN2 DN TN2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN2_1 TN2 DN TN2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN2_2 TN2 DN TN2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN2_3 TN2 DN TN2 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN1_0 TN1 DN TN1 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN1_1 TN1 DN TN1 VSS sg13_lv_nmos w=0.19u l=0.34u
XMUN0_0 TN0 DN TN0 VSS sg13_lv_nmos w=0.19u l=0.34u
* half units
* 0.21 um long for half a unit's step. The step is the inverted channel's charge alone, because the overlaps load
* the D node whether a unit is on or off, and the channel is about 0.09 um shorter than drawn. At 0.17 um the half
* unit gave a third of a step (trip points on the extracted amplifier at tt and ff_hot).
XMUPH TPH DP TPH VSS sg13_lv_nmos w=0.19u l=0.21u
XMUNH TNH DN TNH VSS sg13_lv_nmos w=0.19u l=0.21u
.ends

.subckt trim_driver Y A B VDD VSS
* NOR of the bit's complement and the side select, then an inverter, so every line is held by one
* device of the same size in either state; the enabled units' channel charge flows through XMNO.
* The NOR's stack and the line's pull-up are 1.2 um, so a line crosses mid-rail within 0.6 ns of its bit at
* ss_cold (calibration_late). XMNO stays at 0.8 um, because it sets how far an enabled line moves in a decision.
XMPA X1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMPB EN B X1 VDD sg13_lv_pmos w=1.2u l=0.13u
XMNA EN A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB EN B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPO Y EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMNO Y EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends

.subckt sense_amp INP INN SE SEB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VSS
XCORE INP INN SE SEB SE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMH DOUT VDD VSS sense_amp_core
.ends
