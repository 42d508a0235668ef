tuplatch timing block: phases and pulses with their loads
* The timing block drives four precharge blocks, sixteen word-line drivers (row 0 selected) and stand-in
* loads for the sense amplifier and the write driver. Prints the delays from the CLK fall (50%).

xtiming clk cal we preb eqb wlen se seb wep vdd 0 timing
xpre0 bl0 blb0 preb eqb vdd precharge
xpre1 bl1 blb1 preb eqb vdd precharge
xpre2 bl2 blb2 preb eqb vdd precharge
xpre3 bl3 blb3 preb eqb vdd precharge
xwl0 vdd wlen wl0 vdd 0 wl_driver
xwl1 0 wlen wl1 vdd 0 wl_driver
xwl2 0 wlen wl2 vdd 0 wl_driver
xwl3 0 wlen wl3 vdd 0 wl_driver
xwl4 0 wlen wl4 vdd 0 wl_driver
xwl5 0 wlen wl5 vdd 0 wl_driver
xwl6 0 wlen wl6 vdd 0 wl_driver
xwl7 0 wlen wl7 vdd 0 wl_driver
xwl8 0 wlen wl8 vdd 0 wl_driver
xwl9 0 wlen wl9 vdd 0 wl_driver
xwl10 0 wlen wl10 vdd 0 wl_driver
xwl11 0 wlen wl11 vdd 0 wl_driver
xwl12 0 wlen wl12 vdd 0 wl_driver
xwl13 0 wlen wl13 vdd 0 wl_driver
xwl14 0 wlen wl14 vdd 0 wl_driver
xwl15 0 wlen wl15 vdd 0 wl_driver
xwrite blm blbm vdd wep vdd 0 write_driver

* loads: bitlines, word line (4 cells' gates and wire), sense amplifier inputs, wires
CBL0 bl0 0 17f
CBLB0 blb0 0 17f
CBL1 bl1 0 17f
CBLB1 blb1 0 17f
CBL2 bl2 0 17f
CBLB2 blb2 0 17f
CBL3 bl3 0 17f
CBLB3 blb3 0 17f
CWL0 wl0 0 5f
CBLM blm 0 17f
CBLBM blbm 0 17f
CSE se 0 8f
CSEB seb 0 5f
CPREB preb 0 3f
CEQB eqb 0 3f
CWLEN wlen 0 8f

VDD vdd 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
RCLK clk_src clk 200
VWE we_src 0 {vdd}
RWE we_src we 1k
VCAL cal 0 0

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 10p 16n

.control
run
let half = $&vddc / 2
meas tran t_preb trig v(clk) val=$&half fall=2 targ v(preb) val=$&half rise=2
meas tran t_wl trig v(clk) val=$&half fall=2 targ v(wl0) val=$&half rise=2
meas tran t_se trig v(clk) val=$&half fall=2 targ v(se) val=$&half rise=2
meas tran t_wl_end trig v(clk) val=$&half fall=2 targ v(wl0) val=$&half fall=2
meas tran t_wep_end trig v(clk) val=$&half fall=2 targ v(wep) val=$&half fall=2
meas tran t_se_off trig v(clk) val=$&half rise=2 targ v(se) val=$&half fall=2
let t_preb_ns = t_preb * 1e9
let t_wl_ns = t_wl * 1e9
let t_se_ns = t_se * 1e9
let t_wl_end_ns = t_wl_end * 1e9
let t_wep_end_ns = t_wep_end * 1e9
let t_se_off_ns = t_se_off * 1e9
echo "t_preb_ns = $&t_preb_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "t_se_ns = $&t_se_ns"
echo "t_wl_end_ns = $&t_wl_end_ns"
echo "t_wep_end_ns = $&t_wep_end_ns"
echo "t_se_off_ns = $&t_se_off_ns"
.endc
.end
