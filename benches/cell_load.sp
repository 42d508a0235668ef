bitline and sense-node loads, mux resistance

.include $ROOT/netlist/array16x4.spice

VDD vdd 0 {vdd}

* bitline alone, column deselected
XARR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 vdd vdd vdd blb0 vdd vdd vdd vdd 0 array16x4
XPRE0 bl0 blb0 vdd vdd vdd precharge
XMUX0 bl0 vdd vdd vdd blb0 vdd vdd vdd 0 0 0 0 m0 mb0 vdd 0 colmux
CWM0 m0 0 3f
CWMB0 mb0 0 3f
XWD0 m0 mb0 0 0 vdd 0 write_driver
VBL bl0 0 dc {vdd-0.05} ac 1
VBLB blb0 0 dc {vdd-0.05}

* bitline with the column selected, carrying BLM
XARRS 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bls vdd vdd vdd blbs vdd vdd vdd vdd 0 array16x4
XPRES bls blbs vdd vdd vdd precharge
XMUXS bls vdd vdd vdd blbs vdd vdd vdd vdd 0 0 0 ms mbs vdd 0 colmux
CWMS ms 0 3f
CWMBS mbs 0 3f
XWDS ms mbs 0 0 vdd 0 write_driver
VBLS bls 0 dc {vdd-0.05} ac 1
VBLBS blbs 0 dc {vdd-0.05}

* sense node driven, bitline held, column selected
XARRM 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 blx vdd vdd vdd blbx vdd vdd vdd vdd 0 array16x4
XPREM blx blbx vdd vdd vdd precharge
XMUXM blx vdd vdd vdd blbx vdd vdd vdd vdd 0 0 0 mx mbx vdd 0 colmux
CWMX mx 0 3f
CWMBX mbx 0 3f
XWDM mx mbx 0 0 vdd 0 write_driver
VBLX blx 0 dc {vdd-0.05}
VBLBX blbx 0 dc {vdd-0.05}
VM mx 0 dc {vdd-0.05} ac 1

.options method=gear reltol=1e-4 rshunt=1e11
.ac lin 1 10meg 10meg

* Every node sits at the read's common mode, 50 mV under VDD. A 1 V ac source reads its node's
* capacitance as Im(Y)/w, and on the sense node the real part is the mux conductance to the held bitline.
.control
run
let w = 2*pi*10e6
let c_bl_ff = -imag(i(vbl))/w*1e15
let c_bl_read_ff = -imag(i(vbls))/w*1e15
let c_blm_ff = -imag(i(vm))/w*1e15
let r_mux_ohm = -1/real(i(vm))
let tau_mux_ps = r_mux_ohm*c_blm_ff*1e-3
echo "c_bl_ff = $&c_bl_ff"
echo "c_bl_read_ff = $&c_bl_read_ff"
echo "c_blm_ff = $&c_blm_ff"
echo "r_mux_ohm = $&r_mux_ohm"
echo "tau_mux_ps = $&tau_mux_ps"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
