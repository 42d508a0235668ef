word-line rise into one row of the array
.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* array, rows 2 to 15 held off
XARR wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array16x4
XWL0 row0 wlenb wl0 vdd 0 wl_driver
XWL1 row1 wlenb wl1 vdd 0 wl_driver

* precharge of every column
XPRE0 bl0 blb0 preb preb vdd precharge
XPRE1 bl1 blb1 preb preb vdd precharge
XPRE2 bl2 blb2 preb preb vdd precharge
XPRE3 bl3 blb3 preb preb vdd precharge

* controls through 1 kOhm
VPRE prebs 0 pwl(0 0 2.5n 0 2.55n {vdd})
RPRE prebs preb 1k
VWLENB wlenbs 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 4.1n 0 4.15n {vdd})
RWLENB wlenbs wlenb 1k
VROW0 row0s 0 {vdd}
RROW0 row0s row0 1k
* row 1 deselected
RROW1 row1 0 1k

.ic v(xarr.xc_0_0.q)=0 v(xarr.xc_0_0.qb)={vdd} v(xarr.xc_0_1.q)={vdd} v(xarr.xc_0_1.qb)=0
.ic v(xarr.xc_0_2.q)=0 v(xarr.xc_0_2.qb)={vdd} v(xarr.xc_0_3.q)={vdd} v(xarr.xc_0_3.qb)=0
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 2p 5n
.control
run
meas tran rise trig v(wl0) val=0.1*$&vddc rise=1 targ v(wl0) val=0.9*$&vddc rise=1
meas tran fall trig v(wl0) val=0.9*$&vddc fall=1 targ v(wl0) val=0.1*$&vddc fall=1
meas tran delay trig v(wlenb) val=$&vddc/2 fall=1 targ v(wl0) val=$&vddc/2 rise=1
meas tran idle max v(wl1) from=2.5n to=5n
let wl_rise_ps = rise*1e12
let wl_fall_ps = fall*1e12
let wlen_to_wl_ps = delay*1e12
let wl_idle_mv = idle*1e3
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
echo "wlen_to_wl_ps = $&wlen_to_wl_ps"
echo "wl_idle_mv = $&wl_idle_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
