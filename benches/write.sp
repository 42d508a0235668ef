write from the complement state through the mux
.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* array and the two word-line drivers
XARR wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array16x4
XWL0 row0 wlenb wl0 vdd 0 wl_driver
XWL1 row1 wlenb wl1 vdd 0 wl_driver

* precharge of every column
XPRE0 bl0 blb0 preb eqb vdd precharge
XPRE1 bl1 blb1 preb eqb vdd precharge
XPRE2 bl2 blb2 preb eqb vdd precharge
XPRE3 bl3 blb3 preb eqb vdd precharge

* column 0 through the mux to the write driver
XMUX bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 cs0 0 0 0 blm blbm vdd 0 colmux
CWBLM blm 0 3f
CWBLBM blbm 0 3f
XWD blm blbm din wep vdd 0 write_driver

* controls through 1 kOhm, 0 into row 0 and then 1 into row 1
VPRE prebs 0 pwl(0 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd} 10n {vdd} 10.05n 0)
RPRE prebs preb 1k
REQ prebs eqb 1k
VWLENB wlenbs 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 4.1n 0 4.15n {vdd} 7.6n {vdd} 7.65n 0 9.1n 0 9.15n {vdd})
RWLENB wlenbs wlenb 1k
VWEP weps 0 pwl(0 0 2.55n 0 2.6n {vdd} 4.25n {vdd} 4.3n 0 7.55n 0 7.6n {vdd} 9.25n {vdd} 9.3n 0)
RWEP weps wep 1k
VDIN dins 0 pwl(0 0 5.5n 0 5.55n {vdd})
RDIN dins din 1k
VROW0 row0s 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
RROW0 row0s row0 1k
VROW1 row1s 0 pwl(0 0 5.5n 0 5.55n {vdd})
RROW1 row1s row1 1k
VCS css 0 {vdd}
RCS css cs0 1k

* complement of the data to be written, and half-selected cells holding 1 0 1 in both rows
.ic v(xarr.xc_0_0.q)={vdd} v(xarr.xc_0_0.qb)=0 v(xarr.xc_1_0.q)=0 v(xarr.xc_1_0.qb)={vdd}
.ic v(xarr.xc_0_1.q)={vdd} v(xarr.xc_0_1.qb)=0 v(xarr.xc_0_2.q)=0 v(xarr.xc_0_2.qb)={vdd}
.ic v(xarr.xc_0_3.q)={vdd} v(xarr.xc_0_3.qb)=0 v(xarr.xc_1_1.q)={vdd} v(xarr.xc_1_1.qb)=0
.ic v(xarr.xc_1_2.q)=0 v(xarr.xc_1_2.qb)={vdd} v(xarr.xc_1_3.q)={vdd} v(xarr.xc_1_3.qb)=0
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 2p 11n
.control
run
let node0 = v(xarr.xc_0_0.q) - v(xarr.xc_0_0.qb)
let node1 = v(xarr.xc_1_0.q) - v(xarr.xc_1_0.qb)
meas tran cross0 trig v(wl0) val=$&vddc/2 rise=1 targ node0 val=0 fall=1
meas tran pulse0 trig v(wl0) val=$&vddc/2 rise=1 targ v(wl0) val=$&vddc/2 fall=1
meas tran cross1 trig v(wl1) val=$&vddc/2 rise=1 targ node1 val=0 rise=1
meas tran pulse1 trig v(wl1) val=$&vddc/2 rise=1 targ v(wl1) val=$&vddc/2 fall=1
meas tran end0 find node0 at=11n
meas tran end1 find node1 at=11n
meas tran h01 find v(xarr.xc_0_1.q) at=11n
meas tran h02 find v(xarr.xc_0_2.q) at=11n
meas tran h03 find v(xarr.xc_0_3.q) at=11n
meas tran h11 find v(xarr.xc_1_1.q) at=11n
meas tran h12 find v(xarr.xc_1_2.q) at=11n
meas tran h13 find v(xarr.xc_1_3.q) at=11n
let t_write0_ns = cross0*1e9
let t_write1_ns = cross1*1e9
let wl_pulse_ns = pulse0*1e9
let spare0 = 100*(pulse0 - cross0)/pulse0
let spare1 = 100*(pulse1 - cross1)/pulse1
let write_spare_pct = (spare0 + spare1 - abs(spare0 - spare1))/2
let write_errors = (end0 gt 0) + (end1 lt 0)
echo "t_write0_ns = $&t_write0_ns"
echo "t_write1_ns = $&t_write1_ns"
echo "wl_pulse_ns = $&wl_pulse_ns"
echo "write_spare_pct = $&write_spare_pct"
let half_select_flips = (h01 lt $&vddc/2) + (h02 gt $&vddc/2) + (h03 lt $&vddc/2) + (h11 lt $&vddc/2) + (h12 gt $&vddc/2) + (h13 lt $&vddc/2)
echo "write_errors = $&write_errors"
echo "half_select_flips = $&half_select_flips"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
