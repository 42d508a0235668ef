tuplatch cell write: one cell written to 1 and back to 0 within the timing block's write pulse
* Column 0 holds sixteen cells and row 0 is selected, with the rest of row 0 on the word line, as in cell_split.
* The same cell is written both ways, one access a run, so the smaller spare is that cell's own.

.param data=1
.param vq={(1-data)*vdd} vqb={data*vdd}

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
VWE we_src 0 {vdd}
RWE we_src we 1k
VDIN din_src 0 {data*vdd}
RDIN din_src din 1k

* The written cell starts in the complement of DIN, and every other cell holds DIN.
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
.save v(wl0) v(xc_0_0.q) v(xc_0_0.qb)
.tran 10p 3.2n

.control
let half = $&vddc / 2

* write 1
run
let node = v(xc_0_0.q) - v(xc_0_0.qb)
meas tran wl_rise_1 when v(wl0)=$&half rise=1
meas tran wl_fall_1 when v(wl0)=$&half fall=1
meas tran cross_1 when node=0 rise=1
meas tran end_1 find node at=3.1n
set first_cross = $&cross_1
set first_rise = $&wl_rise_1
set first_fall = $&wl_fall_1
set first_end = $&end_1

* write 0
alterparam data=0
reset
run
let node = v(xc_0_0.q) - v(xc_0_0.qb)
meas tran wl_rise_0 when v(wl0)=$&half rise=1
meas tran wl_fall_0 when v(wl0)=$&half fall=1
meas tran cross_0 when node=0 fall=1
meas tran end_0 find node at=3.1n

* spare of the word-line pulse after the nodes cross, the smaller of the two writes
let time_1 = $first_cross - $first_rise
let time_0 = cross_0 - wl_rise_0
let pulse_1 = $first_fall - $first_rise
let pulse_0 = wl_fall_0 - wl_rise_0
let spare_1 = 100 * (pulse_1 - time_1) / pulse_1
let spare_0 = 100 * (pulse_0 - time_0) / pulse_0
let write_spare_pct = (spare_1 + spare_0 - abs(spare_1 - spare_0)) / 2
let t_write_ns = 0.5e9 * (time_1 + time_0 + abs(time_1 - time_0))
let wl_pulse_ns = 0.5e9 * (pulse_1 + pulse_0 - abs(pulse_1 - pulse_0))
let end_1 = $first_end
let write_errors = (end_1 lt 0) + (end_0 gt 0)
echo "write_spare_pct = $&write_spare_pct"
echo "t_write_ns = $&t_write_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "write_errors = $&write_errors"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
