sense amplifier alone: sense enable to data out at an 80 mV split, 10 fF, both data values
* Three decisions 5 ns apart: data 0 sets DOUT low, then data 1 and data 0 are timed from the SE rise.
.param split=0.08 vcm={vdd-0.06}

* trim code 0, held at the ground rail
XSA inp inn se seb 0 0 0 0 0 0 0 dout vdd 0 sense_amp
CL dout 0 10f
VDD vdd 0 {vdd}

* inputs near the read's common mode, each behind a bitline-like source, swapped while SE is low
VP inps 0 pwl(0 {vcm-split/2} 3.5n {vcm-split/2} 3.6n {vcm+split/2} 8.5n {vcm+split/2} 8.6n {vcm-split/2})
VN inns 0 pwl(0 {vcm+split/2} 3.5n {vcm+split/2} 3.6n {vcm-split/2} 8.5n {vcm-split/2} 8.6n {vcm+split/2})
RP inps inp 2k
RN inns inn 2k
CP inp 0 20f
CN inn 0 20f

* sense enable from two inverters, rising at about 0.45, 5.45 and 10.45 ns
VCK ck 0 pulse({vdd} 0 0.4n 50p 50p 2.44n 5n)
XI1P se ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XI1N se ck 0 0 sg13_lv_nmos w=1u l=0.13u
XI2P seb se vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N seb se 0 0 sg13_lv_nmos w=1u l=0.13u

.ic v(dout)=0
.csparam vddc={vdd}
.options method=gear reltol=1e-4
.save v(se) v(dout)

.control
tran 2p 15n
let half = $&vddc / 2
meas tran rise_s trig v(se) val=$&half rise=1 td=5n targ v(dout) val=$&half rise=1 td=5n
meas tran fall_s trig v(se) val=$&half rise=1 td=10n targ v(dout) val=$&half fall=1 td=10n
let t_rise_ns = rise_s * 1e9
let t_fall_ns = fall_s * 1e9
let t_se_dout_ns = t_rise_ns
if t_fall_ns > t_rise_ns
  let t_se_dout_ns = t_fall_ns
end
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "t_se_dout_ns = $&t_se_dout_ns"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
