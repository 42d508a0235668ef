sa sweep
.param uw=0.15u ul=0.13u wtail=0.5u win=2u lin=0.5u cdw=8u wh=1u wlp=0.8u wln=0.4u wdq=0.6u wtp=0.6u wtn=0.4u wbp=0.4u wbn=0.3u wdl=0.15u ldl=0.13u wrst=0.5u ldq=0.13u wsp=0.3u wsn=0.6u wop=1u won=0.5u
.param wdq=2.4u ldq=0.13u
.param dv=0.08 vcm={vdd-0.04}
XSA inp inn se seb 0 0 0 0 0 0 dout vdd 0 sense_amp
VDD vdd 0 {vdd}
VP inps 0 {vcm+dv/2}
VN inns 0 {vcm-dv/2}
RP inps inp 1k
RN inns inn 1k
VCK ck 0 pulse({vdd} 0 0.3n 60p 60p 2.44n 5n)
XI1P se ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XI1N se ck 0 0 sg13_lv_nmos w=1u l=0.13u
XI2P seb se vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N seb se 0 0 sg13_lv_nmos w=1u l=0.13u
CL dout 0 10f
.ic v(xsa.xcore.ql)=0 v(xsa.xcore.qlb)={vdd} v(dout)=0
.csparam vddc={vdd}
.options method=gear reltol=1e-4
.save v(dout) v(se) v(xsa.xcore.dp) v(xsa.xcore.q) v(xsa.xcore.qb) v(xsa.xcore.cdp) v(xsa.xcore.qi) v(xsa.xcore.qib) v(xsa.xcore.qlb) v(xsa.xcore.vlp) v(xsa.xcore.ql)
.control
tran 2p 2.7n
meas tran t80 trig v(se) val=$&vddc/2 rise=1 targ v(dout) val=$&vddc/2 rise=1
meas tran td trig v(se) val=$&vddc/2 rise=1 targ v(xsa.xcore.dp) val=$&vddc/2 fall=1
meas tran vcd find v(xsa.xcore.cdp) when v(se)=$&vddc/2 rise=1
let t80_ps = t80*1e12
let td_ps = td*1e12
echo "t80_ps = $&t80_ps"
echo "td_ps = $&td_ps"
alterparam dv = 0.003
reset
tran 2p 2.7n
meas tran t3 trig v(se) val=$&vddc/2 rise=1 targ v(dout) val=$&vddc/2 rise=1
let t3_ps = t3*1e12
echo "t3_ps = $&t3_ps"
.endc
.end
