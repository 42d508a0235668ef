tuplatch timing block: phases and pulses with their loads
* The timing block drives four precharge blocks, sixteen word-line drivers (row 0 selected), the write driver
* and the sense amplifier, with stand-in loads for the cells. The accesses are a write, a write, a read and a
* calibration cycle, with WE and CAL changing after the rising edge as the logic's do. Delays are taken from
* the CLK fall (50%).

xtiming clk cal we preb eqb wlenb se seb wep vdd 0 timing
xpre0 bl0 blb0 preb eqb vdd precharge
xpre1 bl1 blb1 preb eqb vdd precharge
xpre2 bl2 blb2 preb eqb vdd precharge
xpre3 bl3 blb3 preb eqb vdd precharge
xwl0 vdd wlenb wl0 vdd 0 wl_driver
xwl1 0 wlenb wl1 vdd 0 wl_driver
xwl2 0 wlenb wl2 vdd 0 wl_driver
xwl3 0 wlenb wl3 vdd 0 wl_driver
xwl4 0 wlenb wl4 vdd 0 wl_driver
xwl5 0 wlenb wl5 vdd 0 wl_driver
xwl6 0 wlenb wl6 vdd 0 wl_driver
xwl7 0 wlenb wl7 vdd 0 wl_driver
xwl8 0 wlenb wl8 vdd 0 wl_driver
xwl9 0 wlenb wl9 vdd 0 wl_driver
xwl10 0 wlenb wl10 vdd 0 wl_driver
xwl11 0 wlenb wl11 vdd 0 wl_driver
xwl12 0 wlenb wl12 vdd 0 wl_driver
xwl13 0 wlenb wl13 vdd 0 wl_driver
xwl14 0 wlenb wl14 vdd 0 wl_driver
xwl15 0 wlenb wl15 vdd 0 wl_driver
xwrite blm blbm vdd wep vdd 0 write_driver
xsa blm blbm se seb 0 0 0 0 0 0 0 dout vdd 0 sense_amp
CDOUT dout 0 10f

* loads: bitlines, word line (4 cells' gates and wire), wires
CBL0 bl0 0 17f
CBLB0 blb0 0 17f
CBL1 bl1 0 17f
CBLB1 blb1 0 17f
CBL2 bl2 0 17f
CBLB2 blb2 0 17f
CBL3 bl3 0 17f
CBLB3 blb3 0 17f
CWL0 wl0 0 5f
CBLM blm 0 3f
CBLBM blbm 0 3f
CSE se 0 2f
CSEB seb 0 2f
CPREB preb 0 3f
CEQB eqb 0 3f
CWLENB wlenb 0 8f

* clock falling at 2.5, 7.5, 12.5 and 17.5 ns
VDD vdd 0 {vdd}
VCLK clk_src 0 pulse({vdd} 0 2.475n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* two writes, then a read, then calibration
VWE we_src 0 pwl(0 {vdd} 10.5n {vdd} 10.58n 0)
RWE we_src we 1k
VCAL cal_src 0 pwl(0 0 15.5n 0 15.58n {vdd})
RCAL cal_src cal 1k

* The run starts in the precharge phase, so the amplifier is in reset; DOUT picks the output latch's state.
.ic v(dout)={vdd}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(clk) v(preb) v(wl0) v(se) v(wep)
.tran 10p 20.6n

.control
run
let half = $&vddc / 2

* read
meas tran t_preb trig v(clk) val=$&half fall=3 targ v(preb) val=$&half rise=3
meas tran t_wl trig v(clk) val=$&half fall=3 targ v(wl0) val=$&half rise=3
meas tran t_se trig v(clk) val=$&half fall=3 targ v(se) val=$&half rise=3
meas tran t_read_end trig v(clk) val=$&half fall=3 targ v(wl0) val=$&half fall=3
meas tran t_se_off trig v(clk) val=$&half rise=3 targ v(se) val=$&half fall=3

* second write, right after the first
meas tran t_wep trig v(clk) val=$&half fall=2 targ v(wep) val=$&half rise=2
meas tran t_write_wl trig v(clk) val=$&half fall=2 targ v(wl0) val=$&half rise=2
meas tran t_write_end trig v(clk) val=$&half fall=2 targ v(wl0) val=$&half fall=2
meas tran t_wep_end trig v(clk) val=$&half fall=2 targ v(wep) val=$&half fall=2

* calibration: SE fires, no word line
meas tran t_se_cal trig v(clk) val=$&half fall=4 targ v(se) val=$&half rise=4
meas tran wl_cal max v(wl0) from=17.5n to=20n

let t_preb_ns = t_preb * 1e9
let t_wl_ns = t_wl * 1e9
let t_se_ns = t_se * 1e9
let t_read_end_ns = t_read_end * 1e9
let se_to_read_end_ps = (t_read_end - t_se) * 1e12
let t_se_off_ns = t_se_off * 1e9
let t_wep_ns = t_wep * 1e9
let write_pulse_ns = (t_write_end - t_write_wl) * 1e9
let t_write_end_ns = t_write_end * 1e9
let t_wep_end_ns = t_wep_end * 1e9
let wep_after_wl_ps = (t_wep_end - t_write_end) * 1e12
let t_se_cal_ns = t_se_cal * 1e9
let wl_cal_mv = wl_cal * 1e3
echo "t_preb_ns = $&t_preb_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "t_se_ns = $&t_se_ns"
echo "t_read_end_ns = $&t_read_end_ns"
echo "se_to_read_end_ps = $&se_to_read_end_ps"
echo "t_se_off_ns = $&t_se_off_ns"
echo "t_wep_ns = $&t_wep_ns"
echo "write_pulse_ns = $&write_pulse_ns"
echo "t_write_end_ns = $&t_write_end_ns"
echo "t_wep_end_ns = $&t_wep_end_ns"
echo "wep_after_wl_ps = $&wep_after_wl_ps"
echo "t_se_cal_ns = $&t_se_cal_ns"
echo "wl_cal_mv = $&wl_cal_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
