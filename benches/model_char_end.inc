* Timing and bitline figures of the read model's characterisation, from the last cycle of the cases

.control
let last = length(time) - 1
meas tran t_clk_fall when v(clk)=$&half fall=last
meas tran t_se_rise when v(xcol.se)=$&half rise=last
meas tran t_wl_rise when v(wlp)=$&half rise=last
meas tran t_split_at when v(xcol.se)=$&tenth rise=last
* The sink's gate ramps with PREB from 70% to 100% of VDD; its midpoint is taken as the window's start.
let on_level = 0.85 * $&vddc
meas tran t_sink_on when v(xcol.preb)=$&on_level rise=last
let t_se_ns = (t_se_rise - t_clk_fall) * 1e9
let t_wl_ns = (t_wl_rise - t_clk_fall) * 1e9
let window_ns = (t_split_at - t_sink_on) * 1e9
* sink current per volt of split on each side, times the window: the capacitance the sink discharged
let c_bl_p_ff = gain_p * window_ns * 1e6
let c_bl_n_ff = gain_n * window_ns * 1e6
let i_cell_ua = (abs(i(vblc)[last]) + abs(i(vblbc)[last])) * 1e6
echo "t_se_ns = $&t_se_ns"
echo "t_wl_ns = $&t_wl_ns"
echo "window_ns = $&window_ns"
echo "c_bl_p_ff = $&c_bl_p_ff"
echo "c_bl_n_ff = $&c_bl_n_ff"
echo "i_cell_ua = $&i_cell_ua"
.endc
