sa op check
.param mmp=1 mmd=1 mml=1 mmu=1 mmo=1 uw=0.15u ul=0.13u wtail=2u win=2u lin=0.5u cdw=8u wh=1u wlp=0.8u wln=0.4u wdq=0.6u wtp=0.6u wtn=0.4u wbp=0.4u wbn=0.3u
XSA inp inn se seb tr0 tr1 tr2 tr3 tr4 tr5 dout vdd 0 sense_amp
CL dout 0 10f
VDD vdd 0 {vdd}
VP inp 0 {vdd-0.04}
VN inn 0 {vdd-0.04}
VT0 tr0 0 0
VT1 tr1 0 0
VT2 tr2 0 0
VT3 tr3 0 0
VT4 tr4 0 0
VT5 tr5 0 {vdd}
VSE se 0 0
VSEB seb 0 {vdd}
.control
op
print v(xsa.xcore.tp0) v(xsa.xcore.tn0) v(xsa.xcore.tp4) v(xsa.xcore.tn4) v(xsa.xcore.trim5b) v(xsa.xcore.dp) v(xsa.xcore.dn)
.endc
.end
