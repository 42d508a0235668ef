tuplatch sense amplifier input-referred noise, an estimate from .noise
* ngspice has no periodic noise analysis, and the amplifier's D nodes have no DC load while sense enable is
* high, so the estimate is made on its first stage repeated here with the sizes of sense_amp (a test in
* tests/test_benches.py compares them): the input pair on its tail, with sense enable high and the D nodes held
* near VDD through noiseless 1 kOhm loads, as they are early in a decision when the pair integrates the input.
* Stage 2 acts only after the pair's gain, so its noise is left out. The D nodes integrate the pair's current
* for a time T before stage 2 takes over, and white noise integrated for T has the noise bandwidth 1/(2 T), so
* the estimate is the input-referred density at 100 MHz (flat there) times sqrt(1/(2 T)), with T = 0.2 ns,
* about the D nodes' fall at the slow corners.

.param vcm={vdd-0.06}
XMTAIL tail vdd 0 0 sg13_lv_nmos w=1u l=0.13u
XMINP dp inp tail 0 sg13_lv_nmos w=6u l=0.25u ng=2
XMINN dn inn tail 0 sg13_lv_nmos w=6u l=0.25u ng=2
RLP dp held 1k noisy=0
RLN dn held 1k noisy=0
VHELD held 0 {vdd-0.1}
VDD vdd 0 {vdd}
VP inp 0 dc {vcm} ac 1
VN inn 0 dc {vcm}

.options method=gear reltol=1e-4

.control
op
let pair_ua = -i(vheld) / 2 * 1e6
echo "pair_current_ua = $&pair_ua"
noise v(dp, dn) vp lin 1 1e8 1e8
setplot noise1
let density = inoise_spectrum
let density_nv_est = density * 1e9
let noise_in_uv_est = density * sqrt(1 / (2 * 0.2e-9)) * 1e6
echo "density_nv_est = $&density_nv_est"
echo "noise_in_uv_est = $&noise_in_uv_est"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
