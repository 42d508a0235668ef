tuplatch cell split: the split at BLM/BLBM when sense enable rises, one cell read as a 0 and as a 1
* Column 0 holds sixteen cells and row 0 is selected. Row 0 also has its cells in columns 1 to 3, so the word
* line carries its real load. The other cells of column 0 hold the opposite data, so their leakage works
* against the read. The deck runs one access per stored value and prints the smaller split.

.param data=0
.param vq={data*vdd} vqb={(1-data)*vdd}

* timing and word-line drivers, row 0 selected
xtiming clk cal we preb eqb wlenb se seb wep vdd 0 timing
xwl0 row0 wlenb wl0 vdd 0 wl_driver
xwl1 rowoff wlenb wl1 vdd 0 wl_driver
xwl2 rowoff wlenb wl2 vdd 0 wl_driver
xwl3 rowoff wlenb wl3 vdd 0 wl_driver
xwl4 rowoff wlenb wl4 vdd 0 wl_driver
xwl5 rowoff wlenb wl5 vdd 0 wl_driver
xwl6 rowoff wlenb wl6 vdd 0 wl_driver
xwl7 rowoff wlenb wl7 vdd 0 wl_driver
xwl8 rowoff wlenb wl8 vdd 0 wl_driver
xwl9 rowoff wlenb wl9 vdd 0 wl_driver
xwl10 rowoff wlenb wl10 vdd 0 wl_driver
xwl11 rowoff wlenb wl11 vdd 0 wl_driver
xwl12 rowoff wlenb wl12 vdd 0 wl_driver
xwl13 rowoff wlenb wl13 vdd 0 wl_driver
xwl14 rowoff wlenb wl14 vdd 0 wl_driver
xwl15 rowoff wlenb wl15 vdd 0 wl_driver

* column 0
xc_0_0 bl0 blb0 wl0 vdd 0 sram_cell
xc_1_0 bl0 blb0 wl1 vdd 0 sram_cell
xc_2_0 bl0 blb0 wl2 vdd 0 sram_cell
xc_3_0 bl0 blb0 wl3 vdd 0 sram_cell
xc_4_0 bl0 blb0 wl4 vdd 0 sram_cell
xc_5_0 bl0 blb0 wl5 vdd 0 sram_cell
xc_6_0 bl0 blb0 wl6 vdd 0 sram_cell
xc_7_0 bl0 blb0 wl7 vdd 0 sram_cell
xc_8_0 bl0 blb0 wl8 vdd 0 sram_cell
xc_9_0 bl0 blb0 wl9 vdd 0 sram_cell
xc_10_0 bl0 blb0 wl10 vdd 0 sram_cell
xc_11_0 bl0 blb0 wl11 vdd 0 sram_cell
xc_12_0 bl0 blb0 wl12 vdd 0 sram_cell
xc_13_0 bl0 blb0 wl13 vdd 0 sram_cell
xc_14_0 bl0 blb0 wl14 vdd 0 sram_cell
xc_15_0 bl0 blb0 wl15 vdd 0 sram_cell

* rest of row 0
xc_0_1 bl1 blb1 wl0 vdd 0 sram_cell
xc_0_2 bl2 blb2 wl0 vdd 0 sram_cell
xc_0_3 bl3 blb3 wl0 vdd 0 sram_cell

* precharge, mux, write driver and sense amplifier
xpre0 bl0 blb0 preb eqb vdd precharge
xpre1 bl1 blb1 preb eqb vdd precharge
xpre2 bl2 blb2 preb eqb vdd precharge
xpre3 bl3 blb3 preb eqb vdd precharge
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 0 0 0 blm blbm vdd 0 colmux
xwrite blm blbm din wep vdd 0 write_driver
xcms blm blbm preb cal vdd 0 cm_step
xsa blm blbm se seb 0 0 0 0 0 0 0 dout vdd 0 sense_amp
CDOUT dout 0 10f

* wire loads, as in the array and the read path
CWBL0 bl0 0 8f
CWBLB0 blb0 0 8f
CWBL1 bl1 0 8f
CWBLB1 blb1 0 8f
CWBL2 bl2 0 8f
CWBLB2 blb2 0 8f
CWBL3 bl3 0 8f
CWBLB3 blb3 0 8f
CWWL0 wl0 0 2.5f
CWWL1 wl1 0 2.5f
CWWL2 wl2 0 2.5f
CWWL3 wl3 0 2.5f
CWWL4 wl4 0 2.5f
CWWL5 wl5 0 2.5f
CWWL6 wl6 0 2.5f
CWWL7 wl7 0 2.5f
CWWL8 wl8 0 2.5f
CWWL9 wl9 0 2.5f
CWWL10 wl10 0 2.5f
CWWL11 wl11 0 2.5f
CWWL12 wl12 0 2.5f
CWWL13 wl13 0 2.5f
CWWL14 wl14 0 2.5f
CWWL15 wl15 0 2.5f
CBLM blm 0 3f
CBLBM blbm 0 3f
CPREB preb 0 3f
CEQB eqb 0 3f
CWLENB wlenb 0 8f
CSE se 0 2f
CSEB seb 0 2f

* supply, and the clock falling at 1 ns and rising at 3.5 ns
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse({vdd} 0 0.975n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* the logic's outputs, static through the access, behind their source impedance
VROW row_src 0 {vdd}
RROW0 row_src row0 1k
RROWOFF rowoff 0 1k
VCS cs_src 0 {vdd}
RCS cs_src cs0 1k
RCAL cal 0 1k
RWE we 0 1k
RDIN din 0 1k

* stored data, and the output latch's state; the run starts in the precharge phase, so the amplifier is in reset
.ic v(xc_0_0.q)={vq} v(xc_0_0.qb)={vqb}
+ v(xc_1_0.q)={vqb} v(xc_1_0.qb)={vq} v(xc_2_0.q)={vqb} v(xc_2_0.qb)={vq} v(xc_3_0.q)={vqb} v(xc_3_0.qb)={vq}
+ v(xc_4_0.q)={vqb} v(xc_4_0.qb)={vq} v(xc_5_0.q)={vqb} v(xc_5_0.qb)={vq} v(xc_6_0.q)={vqb} v(xc_6_0.qb)={vq}
+ v(xc_7_0.q)={vqb} v(xc_7_0.qb)={vq} v(xc_8_0.q)={vqb} v(xc_8_0.qb)={vq} v(xc_9_0.q)={vqb} v(xc_9_0.qb)={vq}
+ v(xc_10_0.q)={vqb} v(xc_10_0.qb)={vq} v(xc_11_0.q)={vqb} v(xc_11_0.qb)={vq} v(xc_12_0.q)={vqb} v(xc_12_0.qb)={vq}
+ v(xc_13_0.q)={vqb} v(xc_13_0.qb)={vq} v(xc_14_0.q)={vqb} v(xc_14_0.qb)={vq} v(xc_15_0.q)={vqb} v(xc_15_0.qb)={vq}
+ v(xc_0_1.q)={vqb} v(xc_0_1.qb)={vq} v(xc_0_2.q)={vqb} v(xc_0_2.qb)={vq} v(xc_0_3.q)={vqb} v(xc_0_3.qb)={vq}
+ v(dout)={vdd}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(clk) v(se) v(wl0) v(blm) v(blbm)
.tran 10p 3.6n

.control
let half = $&vddc / 2

* stored 0: BL falls
run
meas tran t_se_0 trig v(clk) val=$&half fall=1 targ v(se) val=$&half rise=1
meas tran t_wl_0 trig v(clk) val=$&half fall=1 targ v(wl0) val=$&half rise=1
meas tran se_at_0 when v(se)=$&half rise=1
meas tran blm_0 find v(blm) at=$&se_at_0
meas tran blbm_0 find v(blbm) at=$&se_at_0
let split_0 = blbm_0 - blm_0
set first_split = $&split_0
set t_se = $&t_se_0
set t_wl = $&t_wl_0

* stored 1: BLB falls
alterparam data=1
reset
run
meas tran se_at_1 when v(se)=$&half rise=1
meas tran blm_1 find v(blm) at=$&se_at_1
meas tran blbm_1 find v(blbm) at=$&se_at_1
meas tran end_blm find v(blm) at=3.4n
meas tran end_blbm find v(blbm) at=3.4n
let split_1 = blm_1 - blbm_1
let split_0 = $first_split

let split_mv = 500 * (split_0 + split_1 - abs(split_0 - split_1))
let split_end_mv = 1000 * (end_blm - end_blbm)
let t_se_ns = $t_se * 1e9
let t_wl_ns = $t_wl * 1e9
echo "split_mv = $&split_mv"
echo "split_end_mv = $&split_end_mv"
echo "t_wl_ns = $&t_wl_ns"
echo "t_se_ns = $&t_se_ns"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
