trim transfer curve of the sense amplifier
.param dv=0 code=0 vcm={vdd-0.04}
.param t5={code<0?0:vdd} mag={abs(code)}
.param t0={floor(mag/1)-2*floor(mag/2)>0.5?vdd:0}
.param t1={floor(mag/2)-2*floor(mag/4)>0.5?vdd:0}
.param t2={floor(mag/4)-2*floor(mag/8)>0.5?vdd:0}
.param t3={floor(mag/8)-2*floor(mag/16)>0.5?vdd:0}
.param t4={floor(mag/16)-2*floor(mag/32)>0.5?vdd:0}

XSA inp inn se seb tr0 tr1 tr2 tr3 tr4 tr5 0 dout vdd 0 sense_amp
CL dout 0 10f
VDD vdd 0 {vdd}

* inputs at the read's common mode
VP inps 0 {vcm+dv/2}
VN inns 0 {vcm-dv/2}
RP inps inp 1k
RN inns inn 1k

* trim code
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

* sense enable drivers
VCK ck 0 pulse({vdd} 0 0.4n 60p 60p 2.44n 5n)
XI1P se ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XI1N se ck 0 0 sg13_lv_nmos w=1u l=0.13u
XI2P seb se vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2N seb se 0 0 sg13_lv_nmos w=1u l=0.13u

.ic v(xsa.xcore.qlb)=0 v(dout)={vdd}
.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(dout)

.control
* Code 0 is searched in ten steps over +/-120 mV, as in trim_range. Every other code gets five steps over a 7.5 mV
* window centred on the previous code's trip plus the mean step so far, which halves the run time. Both end with a
* 0.23 mV bracket. A window that missed the trip (one end never moved) is searched again over the full range, and a
* trip outside +/-120 mV stops the run.

* Vectors that live across the searches must exist before the first tran, which opens a plot of its own.
let trip = vector(63)
let order = vector(63)
let n = 1
while n lt 32
  let order[n] = n
  let order[n + 31] = -n
  let n = n + 1
end
let codevalue = 0
let magnitude = 0
let lo = 0
let hi = 0
let count = 0
let k = 0
let mid = 0
let lowmoved = 0
let highmoved = 0
let searching = 0
let previous = 0
let slope = 0
let predicted = 0
let wide_searches = 0

* searches, from code 0 outwards
let n = 0
while n lt 63
  let codevalue = order[n]
  let magnitude = abs(codevalue)
  alterparam code = $&codevalue
  let lo = -0.12
  let hi = 0.12
  let count = 10
  if magnitude gt 0
    let previous = trip[codevalue - codevalue / magnitude + 31] / 1000
    let slope = 0
    if magnitude gt 1
      let slope = (previous - trip[31] / 1000) / (magnitude - 1)
    end
    let predicted = previous + slope
    let lo = predicted - 0.00375
    let hi = predicted + 0.00375
    let count = 5
  end
  let searching = 1
  while searching gt 0
    let lowmoved = 0
    let highmoved = 0
    let k = 0
    while k lt count
      let mid = (lo + hi) / 2
      alterparam dv = $&mid
      reset
      tran 5p 2.05n
      let final = v(dout)[length(v(dout)) - 1]
      if final gt $&vddc / 2
        let hi = mid
        let highmoved = 1
      else
        let lo = mid
        let lowmoved = 1
      end
      let k = k + 1
    end
    let searching = 0
    if lowmoved * highmoved eq 0
      if count gt 5
        echo "error: the trip of code $&codevalue lies outside +/-120 mV"
        quit 1
      end
      let lo = -0.12
      let hi = 0.12
      let count = 10
      let searching = 1
      let wide_searches = wide_searches + 1
    end
  end
  let trip[codevalue + 31] = (lo + hi) / 2 * 1000
  let n = n + 1
end

* least-squares slopes, codes -31..0 and 0..31
let sumneg = 0
let sumpos = 0
let n = 0
while n lt 32
  let sumneg = sumneg + (n - 31 + 15.5) * trip[n]
  let sumpos = sumpos + (n - 15.5) * trip[n + 31]
  let n = n + 1
end
let lsb_neg_mv = sumneg / 2728
let lsb_pos_mv = sumpos / 2728

* steps against the side's slope
let rises = 0
let falls = 0
let dnl_max_lsb = 0
let n = 0
while n lt 62
  let rise = trip[n + 1] - trip[n]
  if rise gt 0
    let rises = rises + 1
  end
  if rise lt 0
    let falls = falls + 1
  end
  let lsb = lsb_pos_mv
  if n lt 31
    let lsb = lsb_neg_mv
  end
  let deviation = abs(rise / lsb - 1)
  if deviation gt dnl_max_lsb
    let dnl_max_lsb = deviation
  end
  let n = n + 1
end
let monotonic = 0
if rises eq 62
  let monotonic = 1
end
if falls eq 62
  let monotonic = 1
end

* figures
set unit = _mv
let n = 0
while n lt 63
  let codevalue = n - 31
  let magnitude = abs(codevalue)
  let tens = floor(magnitude / 10)
  let ones = magnitude - 10 * tens
  let tripvalue = trip[n]
  if codevalue lt 0
    echo "trip_m$&tens$&ones$unit = $&tripvalue"
  else
    echo "trip_p$&tens$&ones$unit = $&tripvalue"
  end
  let n = n + 1
end
echo "lsb_pos_mv = $&lsb_pos_mv"
echo "lsb_neg_mv = $&lsb_neg_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "wide_searches = $&wide_searches"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
