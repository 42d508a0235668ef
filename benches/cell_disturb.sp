read disturb of a stored 0 and a stored 1
.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* array, other rows held off
XARR wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array16x4
XWL row0 wlen wl0 vdd 0 wl_driver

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

* controls through 1 kOhm, precharge until 2.5 ns, word line from 2.6 ns to 4.1 ns
VPRE prebs 0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0)
RPRE prebs preb 1k
REQ prebs eqb 1k
VWLEN wlens 0 pwl(0 0 2.6n 0 2.65n {vdd} 4.1n {vdd} 4.15n 0)
RWLEN wlens wlen 1k
VROW rows 0 {vdd}
RROW rows row0 1k
VCS css 0 {vdd}
RCS css cs0 1k

* row 0 holds 0 1 0 1
.ic v(xarr.xc_0_0.q)=0 v(xarr.xc_0_0.qb)={vdd} v(xarr.xc_0_1.q)={vdd} v(xarr.xc_0_1.qb)=0
.ic v(xarr.xc_0_2.q)=0 v(xarr.xc_0_2.qb)={vdd} v(xarr.xc_0_3.q)={vdd} v(xarr.xc_0_3.qb)=0
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 2p 6.5n
.control
run
meas tran low0 max v(xarr.xc_0_0.q) from=2.5n to=6.5n
meas tran low1 max v(xarr.xc_0_1.qb) from=2.5n to=6.5n
meas tran end0 find v(xarr.xc_0_0.q) at=6.5n
meas tran end1 find v(xarr.xc_0_1.qb) at=6.5n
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
.endc
.end
