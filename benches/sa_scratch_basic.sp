sa basic
.param mmp=1 mmd=1 mml=1 mmu=1 mmo=1 uw=0.15u ul=0.13u wtail=2u win=2u lin=0.5u cdw=8u wh=1u wlp=0.8u wln=0.4u wdq=0.6u wtp=0.6u wtn=0.4u wbp=0.4u wbn=0.3u dv=-0.01 code=0 vcm={vdd-0.04}
.param t5={code<0?0:vdd} mag={abs(code)}
.param t0={floor(mag/1)-2*floor(mag/2)>0.5?vdd:0}
.param t1={floor(mag/2)-2*floor(mag/4)>0.5?vdd:0}
.param t2={floor(mag/4)-2*floor(mag/8)>0.5?vdd:0}
.param t3={floor(mag/8)-2*floor(mag/16)>0.5?vdd:0}
.param t4={floor(mag/16)-2*floor(mag/32)>0.5?vdd:0}
XSA inp inn se seb tr0 tr1 tr2 tr3 tr4 tr5 dout vdd 0 sense_amp
VDD vdd 0 {vdd}
VP inps 0 {vcm+dv/2}
VN inns 0 {vcm-dv/2}
RP inps inp 1k
RN inns inn 1k
VT0 tr0s 0 {t0}
VT1 tr1s 0 {t1}
VT2 tr2s 0 {t2}
VT3 tr3s 0 {t3}
VT4 tr4s 0 {t4}
VT5 tr5s 0 {t5}
RT0 tr0s tr0 1k
RT1 tr1s tr1 1k
RT2 tr2s tr2 1k
RT3 tr3s tr3 1k
RT4 tr4s tr4 1k
RT5 tr5s tr5 1k
* SE drivers
VCK ck 0 pulse({vdd} 0 1n 60p 60p 2.44n 5n)
XI1P se ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XI1N se ck 0 0 sg13_lv_nmos w=1u l=0.13u
XI2P seb se vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N seb se 0 0 sg13_lv_nmos w=1u l=0.13u
CL dout 0 10f
.ic v(xsa.xcore.ql)={dv>0?0:vdd} v(xsa.xcore.qlb)={dv>0?vdd:0} v(dout)={dv>0?0:vdd}
.csparam vddc={vdd}
.options method=gear reltol=1e-4
.tran 2p 3.4n
.control
run
meas tran tdr trig v(se) val=$&vddc/2 rise=1 targ v(dout) val=$&vddc/2 cross=1
let tdr_ps=tdr*1e12
echo "tdr_ps = $&tdr_ps"
meas tran vcdp find v(xsa.xcore.cdp) when v(se)=$&vddc/2 rise=1
meas tran vcdpmin min v(xsa.xcore.cdp) from=1n to=3.4n
meas tran vdout find v(dout) at=3.4n
.endc
.end
