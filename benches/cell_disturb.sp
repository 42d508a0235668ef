read disturb of a stored 0 and a stored 1
.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* array, other rows held off
XARR wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array16x4
XWL row0 wlenb wl0 vdd 0 wl_driver

* precharge of every column
XPRE0 bl0 blb0 preb eqb vdd precharge
XPRE1 bl1 blb1 preb eqb vdd precharge
XPRE2 bl2 blb2 preb eqb vdd precharge
XPRE3 bl3 blb3 preb eqb vdd precharge

* column 0 selected onto the sense nodes
XMUX bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 0 0 0 blm blbm vdd 0 colmux
CWBLM blm 0 3f
CWBLBM blbm 0 3f
XWD blm blbm 0 0 vdd 0 write_driver
XCMS blm blbm preb 0 vdd 0 cm_step

* controls through 1 kOhm, precharge until 2.5 ns, word line from 2.6 ns to 4.1 ns
VPRE prebs 0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0)
RPRE prebs preb 1k
REQ prebs eqb 1k
VWLENB wlenbs 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 4.1n 0 4.15n {vdd})
RWLENB wlenbs wlenb 1k
VROW rows 0 {vdd}
RROW rows row0 1k
VCS css 0 {vdd}
RCS css cs0 1k

* row 0 holds 0 1 0 1
.ic v(xarr.xc_0_0.q)=0 v(xarr.xc_0_0.qb)={vdd} v(xarr.xc_0_1.q)={vdd} v(xarr.xc_0_1.qb)=0
.ic v(xarr.xc_0_2.q)=0 v(xarr.xc_0_2.qb)={vdd} v(xarr.xc_0_3.q)={vdd} v(xarr.xc_0_3.qb)=0

* The other rows hold the opposite data, so their leakage leaves the bumping bitline high.
.ic v(xarr.xc_1_0.q)={vdd} v(xarr.xc_1_0.qb)=0 v(xarr.xc_2_0.q)={vdd} v(xarr.xc_2_0.qb)=0 v(xarr.xc_3_0.q)={vdd} v(xarr.xc_3_0.qb)=0
+ v(xarr.xc_4_0.q)={vdd} v(xarr.xc_4_0.qb)=0 v(xarr.xc_5_0.q)={vdd} v(xarr.xc_5_0.qb)=0 v(xarr.xc_6_0.q)={vdd} v(xarr.xc_6_0.qb)=0
+ v(xarr.xc_7_0.q)={vdd} v(xarr.xc_7_0.qb)=0 v(xarr.xc_8_0.q)={vdd} v(xarr.xc_8_0.qb)=0 v(xarr.xc_9_0.q)={vdd} v(xarr.xc_9_0.qb)=0
+ v(xarr.xc_10_0.q)={vdd} v(xarr.xc_10_0.qb)=0 v(xarr.xc_11_0.q)={vdd} v(xarr.xc_11_0.qb)=0 v(xarr.xc_12_0.q)={vdd} v(xarr.xc_12_0.qb)=0
+ v(xarr.xc_13_0.q)={vdd} v(xarr.xc_13_0.qb)=0 v(xarr.xc_14_0.q)={vdd} v(xarr.xc_14_0.qb)=0 v(xarr.xc_15_0.q)={vdd} v(xarr.xc_15_0.qb)=0
+ v(xarr.xc_1_1.q)=0 v(xarr.xc_1_1.qb)={vdd} v(xarr.xc_2_1.q)=0 v(xarr.xc_2_1.qb)={vdd} v(xarr.xc_3_1.q)=0 v(xarr.xc_3_1.qb)={vdd}
+ v(xarr.xc_4_1.q)=0 v(xarr.xc_4_1.qb)={vdd} v(xarr.xc_5_1.q)=0 v(xarr.xc_5_1.qb)={vdd} v(xarr.xc_6_1.q)=0 v(xarr.xc_6_1.qb)={vdd}
+ v(xarr.xc_7_1.q)=0 v(xarr.xc_7_1.qb)={vdd} v(xarr.xc_8_1.q)=0 v(xarr.xc_8_1.qb)={vdd} v(xarr.xc_9_1.q)=0 v(xarr.xc_9_1.qb)={vdd}
+ v(xarr.xc_10_1.q)=0 v(xarr.xc_10_1.qb)={vdd} v(xarr.xc_11_1.q)=0 v(xarr.xc_11_1.qb)={vdd} v(xarr.xc_12_1.q)=0 v(xarr.xc_12_1.qb)={vdd}
+ v(xarr.xc_13_1.q)=0 v(xarr.xc_13_1.qb)={vdd} v(xarr.xc_14_1.q)=0 v(xarr.xc_14_1.qb)={vdd} v(xarr.xc_15_1.q)=0 v(xarr.xc_15_1.qb)={vdd}
+ v(xarr.xc_1_2.q)={vdd} v(xarr.xc_1_2.qb)=0 v(xarr.xc_2_2.q)={vdd} v(xarr.xc_2_2.qb)=0 v(xarr.xc_3_2.q)={vdd} v(xarr.xc_3_2.qb)=0
+ v(xarr.xc_4_2.q)={vdd} v(xarr.xc_4_2.qb)=0 v(xarr.xc_5_2.q)={vdd} v(xarr.xc_5_2.qb)=0 v(xarr.xc_6_2.q)={vdd} v(xarr.xc_6_2.qb)=0
+ v(xarr.xc_7_2.q)={vdd} v(xarr.xc_7_2.qb)=0 v(xarr.xc_8_2.q)={vdd} v(xarr.xc_8_2.qb)=0 v(xarr.xc_9_2.q)={vdd} v(xarr.xc_9_2.qb)=0
+ v(xarr.xc_10_2.q)={vdd} v(xarr.xc_10_2.qb)=0 v(xarr.xc_11_2.q)={vdd} v(xarr.xc_11_2.qb)=0 v(xarr.xc_12_2.q)={vdd} v(xarr.xc_12_2.qb)=0
+ v(xarr.xc_13_2.q)={vdd} v(xarr.xc_13_2.qb)=0 v(xarr.xc_14_2.q)={vdd} v(xarr.xc_14_2.qb)=0 v(xarr.xc_15_2.q)={vdd} v(xarr.xc_15_2.qb)=0
+ v(xarr.xc_1_3.q)=0 v(xarr.xc_1_3.qb)={vdd} v(xarr.xc_2_3.q)=0 v(xarr.xc_2_3.qb)={vdd} v(xarr.xc_3_3.q)=0 v(xarr.xc_3_3.qb)={vdd}
+ v(xarr.xc_4_3.q)=0 v(xarr.xc_4_3.qb)={vdd} v(xarr.xc_5_3.q)=0 v(xarr.xc_5_3.qb)={vdd} v(xarr.xc_6_3.q)=0 v(xarr.xc_6_3.qb)={vdd}
+ v(xarr.xc_7_3.q)=0 v(xarr.xc_7_3.qb)={vdd} v(xarr.xc_8_3.q)=0 v(xarr.xc_8_3.qb)={vdd} v(xarr.xc_9_3.q)=0 v(xarr.xc_9_3.qb)={vdd}
+ v(xarr.xc_10_3.q)=0 v(xarr.xc_10_3.qb)={vdd} v(xarr.xc_11_3.q)=0 v(xarr.xc_11_3.qb)={vdd} v(xarr.xc_12_3.q)=0 v(xarr.xc_12_3.qb)={vdd}
+ v(xarr.xc_13_3.q)=0 v(xarr.xc_13_3.qb)={vdd} v(xarr.xc_14_3.q)=0 v(xarr.xc_14_3.qb)={vdd} v(xarr.xc_15_3.q)=0 v(xarr.xc_15_3.qb)={vdd}

* trip-point probe, open through the read
VTRIP trip 0 0
RTRIP0 trip xarr.xc_0_0.q 1e12
RTRIP1 trip xarr.xc_0_1.qb 1e12
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(wl0) v(bl0) v(blb0) v(blm) v(blbm)
+ v(xarr.xc_0_0.q) v(xarr.xc_0_0.qb) v(xarr.xc_0_1.q) v(xarr.xc_0_1.qb)
.tran 10p 6.5n
.control
run
meas tran low0 max v(xarr.xc_0_0.q) from=2.5n to=6.5n
meas tran low1 max v(xarr.xc_0_1.qb) from=2.5n to=6.5n
meas tran end0 find v(xarr.xc_0_0.q) at=6.4n
meas tran end1 find v(xarr.xc_0_1.qb) at=6.4n
let bl_split = v(blb0) - v(bl0)
let blm_split = v(blbm) - v(blm)
meas tran split_bl find bl_split at=4.1n
meas tran t80bl trig v(wl0) val=$&vddc/2 rise=1 targ bl_split val=0.08 rise=1
meas tran t80blm trig v(wl0) val=$&vddc/2 rise=1 targ blm_split val=0.08 rise=1
meas tran split_blm find blm_split at=4.1n
let disturb0_mv = low0*1e3
let disturb1_mv = low1*1e3
let read_flips = (end0 gt $&vddc/2) + (end1 gt $&vddc/2)
let split_bl_mv = split_bl*1e3
let split_blm_mv = split_blm*1e3
echo "disturb0_mv = $&disturb0_mv"
echo "disturb1_mv = $&disturb1_mv"
echo "read_flips = $&read_flips"
let t_split80_bl_ps = t80bl*1e12
let t_split80_blm_ps = t80blm*1e12
echo "t_split80_bl_ps = $&t_split80_bl_ps"
echo "t_split80_blm_ps = $&t_split80_blm_ps"
echo "split_end_bl_mv = $&split_bl_mv"
echo "split_end_blm_mv = $&split_blm_mv"

* Trip point of the inverter that reads each bumped node, from a DC sweep of that node on the same cell with
* the word line off. A held cell trips lower than one being read, so the margin errs low.
set bump0 = $&low0
set bump1 = $&low1
alter rtrip0 = 1
alter rtrip1 = 1
dc vtrip 0 $&vddc 2m
let out0 = v(xarr.xc_0_0.qb) - v(xarr.xc_0_0.q)
let out1 = v(xarr.xc_0_1.q) - v(xarr.xc_0_1.qb)
meas dc trip0 when out0=0 fall=1
meas dc trip1 when out1=0 fall=1
let margin0 = trip0 - $bump0
let margin1 = trip1 - $bump1
let trip_mv = 500 * (trip0 + trip1 - abs(trip0 - trip1))
let disturb_margin_mv = 500 * (margin0 + margin1 - abs(margin0 - margin1))
echo "trip_mv = $&trip_mv"
echo "disturb_margin_mv = $&disturb_margin_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
