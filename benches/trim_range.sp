trim range of the sense amplifier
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
* Ten steps over +/-120 mV leave a bracket of 0.23 mV. Sense enable is high for 1.6 ns, as in a read's access.
* A 10 ps step cap gave ranges within one bracket of the 5 ps cap's at the five corners in 60% of the CPU time.
let trip = vector(3)
let codes = vector(3)
let codes[0] = 0
let codes[1] = 31
let codes[2] = -31
let c = 0
while c lt 3
  let codevalue = codes[c]
  alterparam code = $&codevalue
  let lo = -0.12
  let hi = 0.12
  let k = 0
  while k lt 10
    let mid = (lo + hi) / 2
    alterparam dv = $&mid
    reset
    tran 10p 2.05n
    let final = v(dout)[length(v(dout)) - 1]
    if final gt $&vddc / 2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let trip[c] = (lo + hi) / 2 * 1000
  let c = c + 1
end
let trip_zero_mv = trip[0]
let trip_plus_mv = trip[1]
let trip_minus_mv = trip[2]
let upper = trip[1] - trip[0]
let lower = trip[0] - trip[2]
let range_mv = upper
if lower lt upper
  let range_mv = lower
end
let lsb_mv = range_mv / 31
echo "trip_zero_mv = $&trip_zero_mv"
echo "trip_plus_mv = $&trip_plus_mv"
echo "trip_minus_mv = $&trip_minus_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
