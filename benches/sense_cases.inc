* Stimulus and measurement of the sense-amplifier case benches (sense_delay, sense_delay_railfed and the
* model's characterisation). The deck gives the column instance xcol (column 0 with its timing and its
* amplifier, whose core is the instance xsa.xcore) and, in a .control block ahead of this file, the case table:
*   codes, code_bisect      trim codes in the order run; 1 where the code's trip point is bisected first
*   case_code               index into codes of each case
*   case_data               the data value that the case must read
*   case_ref                1: the split is taken from the code's trip point, 0: from zero
*   case_margin             split beyond the reference, in volts
*   case_group              1: a row's case (worst delay, every one must read right), 2: uncancelled, other
*                           values are only printed (the model's fit and sweep cases)
* Each case prints one line "case code=C data=D group=G v_in_mv=V margin_mv=M delay_ns=T" (delay_ns=-1 where
* DOUT did not switch to the data), and each bisected code "trip code=C trip_mv=V".

* supplies: column, sense amplifier
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}

* 200 MHz clock, high at the start so that the operating point has the amplifier in reset, first fall at 0.5 ns
VCLK clk_src 0 pulse({vdd} 0 0.475n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

* column 0 selected, read mode
VSEL sel 0 {vdd}
RCS0 sel cs0 1k
RCS1 cs1 0 1k
RCS2 cs2 0 1k
RCS3 cs3 0 1k
RCAL cal 0 1k
RWE we 0 1k
RDIN din 0 1k

* trim code, changed between cycles
VT0 tr0s 0 0
VT1 tr1s 0 0
VT2 tr2s 0 0
VT3 tr3s 0 0
VT4 tr4s 0 0
VT5 tr5s 0 0
RT0 tr0s trim0 1k
RT1 tr1s trim1 1k
RT2 tr2s trim2 1k
RT3 tr3s trim3 1k
RT4 tr4s trim4 1k
RT5 tr5s trim5 1k

CDOUT dout 0 10f

* bitline sinks
* The sink comes on as PREB turns the precharge off and is cut as SE rises, so the split holds at its value
* at SE. VLEVEL gives its value in amperes as volts: positive pulls BLB0 down (data 1), negative pulls BL0 down.
VLEVEL level 0 0
VWINDOW window 0 pulse(0 1 0.5n 50p 50p 2.1n 5n)
BGATE gate 0 V = v(window) * max(0, 1 - v(xcol.se) / {vdd}) *
+ min(1, max(0, (v(xcol.preb) - 0.7 * {vdd}) / (0.3 * {vdd})))
BSINKP bl0 0 I = max(0, -v(level)) * v(gate)
BSINKN blb0 0 I = max(0, v(level)) * v(gate)

* stored data and the output latch set (DOUT high); the clock starts high, so the amplifier is in reset
.ic v(xcol.xc_0_0.q)={vdd} v(xcol.xc_0_0.qb)=0 v(xcol.xc_1_0.q)=0 v(xcol.xc_1_0.qb)={vdd} v(xcol.xc_2_0.q)={vdd} v(xcol.xc_2_0.qb)=0 v(xcol.xc_3_0.q)=0 v(xcol.xc_3_0.qb)={vdd}
+ v(xcol.xc_4_0.q)={vdd} v(xcol.xc_4_0.qb)=0 v(xcol.xc_5_0.q)=0 v(xcol.xc_5_0.qb)={vdd} v(xcol.xc_6_0.q)={vdd} v(xcol.xc_6_0.qb)=0 v(xcol.xc_7_0.q)=0 v(xcol.xc_7_0.qb)={vdd}
+ v(xcol.xc_8_0.q)={vdd} v(xcol.xc_8_0.qb)=0 v(xcol.xc_9_0.q)=0 v(xcol.xc_9_0.qb)={vdd} v(xcol.xc_10_0.q)={vdd} v(xcol.xc_10_0.qb)=0 v(xcol.xc_11_0.q)=0 v(xcol.xc_11_0.qb)={vdd}
+ v(xcol.xc_12_0.q)={vdd} v(xcol.xc_12_0.qb)=0 v(xcol.xc_13_0.q)=0 v(xcol.xc_13_0.qb)={vdd} v(xcol.xc_14_0.q)={vdd} v(xcol.xc_14_0.qb)=0 v(xcol.xc_15_0.q)=0 v(xcol.xc_15_0.qb)={vdd}
+ v(dout)={vdd}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11 klu
.save v(xcol.se) v(xcol.blm) v(xcol.blbm) v(dout) i(vsa)
* The stop time lies beyond any run: the control section ends the simulation after the last case. A 20 ps step
* cap moved no delay by more than 2 ps and no trip point by more than 0.1 mV from a 10 ps run at tt.
.tran 20p 1000n

.control
* decap nodes, named from the amplifier's instance so that signoff gives them their extracted names
* (xsa.xcore_cdp) where the amplifier is extracted
set decap_node_p = xsa.xcore.cdp
set decap_node_n = xsa.xcore.cdn
save v(xcol.$decap_node_p) v(xcol.$decap_node_n)
let half = $&vddc / 2
let tenth = $&vddc / 10

* The trip point is bracketed by measured splits until the bracket is under 1 mV. A positive code's trip point
* lies within 192 mV above zero (eight steps or more). A negative code whose positive twin ran first starts
* within 12 mV of its mirror (five steps) and widens to the 192 mV below zero if that misses; other negative
* codes search those 192 mV. Code 0 searches 64 mV either side and widens to 192 mV.
let bisect_steps = 8
let bisect_reach = 0.192
let zero_reach = 0.064
let bisect_width = 0.001
let extra_steps = 4
let mirror_steps = 5
let mirror_reach = 0.012
let set_margin = 0.12
let code_count = length(codes)
let case_count = length(case_code)
let trips = 0 * vector(code_count)

* sink per volt of split on each bitline, a first guess that every cycle of 10 mV or more refines from its own
* split; a side not yet used takes the other side's value
let gain_p = 16e-6 / 0.08
let gain_n = 16e-6 / 0.08
let used_p = 0
let used_n = 0

let worst = 0
let worst_uncancelled = 0
let broken = 0
let broken_uncancelled = 0
let split_min = 1
let split_max = 0
let decap_min = 10
let idle_max = 0
let dout_state = 1
let stop_at = 3.5e-9
let started = 0
let cycle = 0
let case_done = 0 * vector(case_count)

let t = 0
while t lt code_count
  let code = codes[t]
  let magnitude = abs(code)
  let bit0 = (magnitude - 2 * floor(magnitude / 2)) * $&vddc
  let bit1 = (floor(magnitude / 2) - 2 * floor(magnitude / 4)) * $&vddc
  let bit2 = (floor(magnitude / 4) - 2 * floor(magnitude / 8)) * $&vddc
  let bit3 = (floor(magnitude / 8) - 2 * floor(magnitude / 16)) * $&vddc
  let bit4 = (floor(magnitude / 16) - 2 * floor(magnitude / 32)) * $&vddc
  let bit5 = (code ge 0) * $&vddc
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  alter vt3 dc = $&bit3
  alter vt4 dc = $&bit4
  alter vt5 dc = $&bit5

  * this code's cases
  let cases = 0
  let j = 0
  while j lt case_count
    if case_code[j] eq t
      let cases = cases + 1
    end
    let j = j + 1
  end

  * this code's bracket
  let steps = 0
  let low = 0
  let high = bisect_reach
  let widened = 1
  let widen_low = -bisect_reach
  let widen_high = 0
  if code_bisect[t]
    let steps = bisect_steps
    if code lt 0
      let low = -bisect_reach
      let high = 0
      let j = 0
      while j lt t
        if codes[j] eq -code and code_bisect[j]
          let steps = mirror_steps
          let low = -trips[j] - mirror_reach
          let high = -trips[j] + mirror_reach
          let widened = 0
        end
        let j = j + 1
      end
    end
    if code eq 0
      let low = -zero_reach
      let high = zero_reach
      let widened = 0
      let widen_high = bisect_reach
    end
  end
  let found_low = 0
  let found_high = 0
  let bisecting = steps gt 0
  let trip = 0
  let finished = 0
  let step = 0
  let guard = 0
  while (finished lt cases or bisecting) and guard lt 60
    * pick this cycle's input: a bisection step, then each case after a decision of the other value
    let action = 0
    let pick = -1
    if bisecting
      let target = (low + high) / 2
    else
      let j = 0
      while j lt case_count
        if pick lt 0 and case_code[j] eq t and case_done[j] eq 0 and case_data[j] ne dout_state
          let pick = j
        end
        let j = j + 1
      end
      if pick lt 0
        let action = 2
        let j = 0
        while j lt case_count
          if pick lt 0 and case_code[j] eq t and case_done[j] eq 0
            let pick = j
          end
          let j = j + 1
        end
        let target = trip + set_margin
        if case_data[pick] gt 0
          let target = trip - set_margin
        end
      else
        let action = 1
        let reference = trip * case_ref[pick]
        let target = reference - case_margin[pick]
        if case_data[pick] gt 0
          let target = reference + case_margin[pick]
        end
      end
    end
    let level = target * gain_n
    if target lt 0
      let level = target * gain_p
    end
    alter vlevel dc = $&level

    if started
      delete all
      stop when time > $&stop_at
      resume
    else
      stop when time > $&stop_at
      run
      let started = 1
    end
    let n = length(time)

    let t_se = -1
    meas tran t_se when v(xcol.se)=$&half rise=last
    if t_se lt stop_at - 3e-9
      echo "error: no SE in cycle $&cycle"
      quit 1
    end
    * the split is taken as SE starts to rise (10% of VDD), before SE's edge couples into the inputs
    let t_split = -1
    meas tran t_split when v(xcol.se)=$&tenth rise=last
    meas tran input_p find v(xcol.blm) at=$&t_split
    meas tran input_n find v(xcol.blbm) at=$&t_split
    meas tran dout_at_se find v(dout) at=$&t_se
    let split = input_p - input_n
    let decision = v(dout)[n-1] gt half
    if abs(target) gt 0.01 and abs(split) gt 0.004
      if target lt 0
        let gain_p = gain_p * target / split
        let used_p = 1
        if used_n eq 0
          let gain_n = gain_p
        end
      else
        let gain_n = gain_n * target / split
        let used_n = 1
        if used_p eq 0
          let gain_p = gain_n
        end
      end
    end

    * bisection step, on the split measured
    if action eq 0
      if decision
        if found_high eq 0 or split lt high
          let high = split
        end
        let found_high = 1
      else
        if found_low eq 0 or split gt low
          let low = split
        end
        let found_low = 1
      end
      let step = step + 1
      let bracketed = found_low and found_high
      if step ge steps and bracketed and (high - low) lt bisect_width
        let trip = (low + high) / 2
        let trips[t] = trip
        let trip_mv = trip * 1000
        echo "trip code=$&code trip_mv=$&trip_mv"
        let bisecting = 0
      end
      if bisecting and step ge steps and bracketed eq 0 and widened eq 0
        let widened = 1
        let steps = step + bisect_steps
        if found_low eq 0
          let low = widen_low
        end
        if found_high eq 0
          let high = widen_high
        end
      end
      if bisecting and step ge steps + extra_steps
        echo "error: no trip point within 1 mV at TRIM $&code after $&step steps"
        quit 1
      end
    end

    * measured case: DOUT must switch to the data within the cycle. A decision close to the trip point can
    * resolve so late that DOUT changes after the cycle's end, while the keeper takes over; a case that finds
    * DOUT already at its data when SE rises is repeated in a later cycle.
    if action eq 1
      let data = case_data[pick]
      if (dout_at_se gt half) eq data
        echo "trim $&code data $&data: DOUT already held the data at SE, so the case is repeated"
        let action = 3
      end
    end
    if action eq 1
      let data = case_data[pick]
      let group = case_group[pick]
      let switched = ((dout_at_se gt half) ne data) and (decision eq data)
      let margin_mv = (split - trip * case_ref[pick]) * (2 * data - 1) * 1000
      let v_in_mv = split * 1000
      let delay = -1
      if switched
        let t_out = -1
        meas tran t_out when v(dout)=$&half cross=last
        let delay = (t_out - t_se) * 1e9
      end
      echo "case code=$&code data=$&data group=$&group v_in_mv=$&v_in_mv margin_mv=$&margin_mv delay_ns=$&delay"
      if group eq 1
        if switched
          if delay gt worst
            let worst = delay
          end
        else
          let broken = 1
        end
        let margin = margin_mv / 1000
        if margin lt split_min
          let split_min = margin
        end
        if margin gt split_max
          let split_max = margin
        end
        let decap_p = -1
        let decap_n = -1
        meas tran decap_p find v(xcol.$decap_node_p) at=$&t_se
        meas tran decap_n find v(xcol.$decap_node_n) at=$&t_se
        if decap_p lt 0 or decap_n lt 0
          echo "error: no decap voltage at SE in cycle $&cycle"
          quit 1
        end
        if decap_p lt decap_min
          let decap_min = decap_p
        end
        if decap_n lt decap_min
          let decap_min = decap_n
        end
        let idle_from = stop_at - 3.6e-9
        let idle_to = stop_at - 3.05e-9
        meas tran idle avg i(vsa) from=$&idle_from to=$&idle_to
        if abs(idle) gt idle_max
          let idle_max = abs(idle)
        end
      end
      if group eq 2
        if switched
          if delay gt worst_uncancelled
            let worst_uncancelled = delay
          end
        else
          let broken_uncancelled = 1
        end
      end
      let case_done[pick] = 1
      let finished = finished + 1
    end

    let dout_state = decision
    let stop_at = stop_at + 5e-9
    let cycle = cycle + 1
    let guard = guard + 1
  end
  if finished lt cases or bisecting
    echo "error: the cases at TRIM $&code did not finish"
    quit 1
  end
  let t = t + 1
end

* trip points of the largest and the smallest code, and the splits past each row case's reference
let trip_plus_mv = 0
let trip_minus_mv = 0
let code_max = 0
let code_min = 0
let t = 0
while t lt code_count
  if code_bisect[t] and codes[t] gt code_max
    let code_max = codes[t]
    let trip_plus_mv = trips[t] * 1000
  end
  if code_bisect[t] and codes[t] lt code_min
    let code_min = codes[t]
    let trip_minus_mv = trips[t] * 1000
  end
  let t = t + 1
end
let split_min_mv = split_min * 1000
let split_max_mv = split_max * 1000
let decap_at_se_ratio = decap_min / $&vddc
let sa_idle_ua = idle_max * 1e6
* the trim's reach with the inputs on the bitlines, the smaller side
let trim_reach_mv = trip_plus_mv
if -trip_minus_mv lt trim_reach_mv
  let trim_reach_mv = -trip_minus_mv
end
echo "cycles = $&cycle"
echo "trip_plus_mv = $&trip_plus_mv"
echo "trip_minus_mv = $&trip_minus_mv"
echo "trim_reach_mv = $&trim_reach_mv"
echo "split_min_mv = $&split_min_mv"
echo "split_max_mv = $&split_max_mv"
echo "decap_at_se_ratio = $&decap_at_se_ratio"
echo "sa_idle_ua = $&sa_idle_ua"
if broken_uncancelled
  echo "note: at TRIM +31 or -31, 80 mV from zero was read wrong, so no uncancelled delay is printed"
else
  echo "t_se_dout_uncancelled_ns = $&worst_uncancelled"
end
if broken
  echo "error: a decision past its reference was wrong, so no delay is printed"
  quit 1
end
echo "t_se_dout_ns = $&worst"
shell sh $ROOT/benches/cpu_time.sh
.endc
