precharge recovery after a written 0

.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* array, word lines off
XARR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vdd 0 array16x4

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

* controls through 1 kOhm
VPRE prebs 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
RPRE prebs preb 1k
REQ prebs eqb 1k
VCS css 0 {vdd}
RCS css cs0 1k

* column 0 as left by a write of 0
.ic v(bl0)=0 v(blm)=0 v(blb0)={vdd} v(blbm)={vdd}
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 2p 4n
.control
run
let vfin = $&vddc - 0.01
meas tran t_bl trig v(preb) val=$&vddc/2 fall=1 targ v(bl0) val=$&vfin rise=1
meas tran t_blm trig v(preb) val=$&vddc/2 fall=1 targ v(blm) val=$&vfin rise=1
let t_restore_bl_ns = t_bl*1e9
let t_restore_blm_ns = t_blm*1e9
echo "t_restore_bl_ns = $&t_restore_bl_ns"
echo "t_restore_blm_ns = $&t_restore_blm_ns"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
