tuplatch sense delay: 80 mV at the amplifier inputs, SE from the timing block, 10 fF on DOUT
* Two copies of column 0 run side by side: one with the product sense amplifier, one with a rail-fed variant
* whose decap charge switches stay on. In each access phase a current sink pulls one bitline down until SE
* rises, and its value is scaled so that the split at BLM/BLBM is 80 mV at SE.

.subckt sense_column CLK BL BLB BLM BLBM SE SEB VDD VSS
xtiming CLK VSS VSS PREB EQB WLEN SE SEB WEP VDD VSS timing

* unselected cells of the column
xc0 BL BLB VSS VDD VSS sram_cell
xc1 BL BLB VSS VDD VSS sram_cell
xc2 BL BLB VSS VDD VSS sram_cell
xc3 BL BLB VSS VDD VSS sram_cell
xc4 BL BLB VSS VDD VSS sram_cell
xc5 BL BLB VSS VDD VSS sram_cell
xc6 BL BLB VSS VDD VSS sram_cell
xc7 BL BLB VSS VDD VSS sram_cell
xc8 BL BLB VSS VDD VSS sram_cell
xc9 BL BLB VSS VDD VSS sram_cell
xc10 BL BLB VSS VDD VSS sram_cell
xc11 BL BLB VSS VDD VSS sram_cell
xc12 BL BLB VSS VDD VSS sram_cell
xc13 BL BLB VSS VDD VSS sram_cell
xc14 BL BLB VSS VDD VSS sram_cell
xc15 BL BLB VSS VDD VSS sram_cell

* precharge of the selected and the three other columns
xpre0 BL BLB PREB EQB VDD precharge
xpre1 BL1 BLB1 PREB EQB VDD precharge
xpre2 BL2 BLB2 PREB EQB VDD precharge
xpre3 BL3 BLB3 PREB EQB VDD precharge

xmux BL BL1 BL2 BL3 BLB BLB1 BLB2 BLB3 VDD VSS VSS VSS BLM BLBM VDD VSS colmux
xwrite BLM BLBM VSS WEP VDD VSS write_driver

* wire loads, as in the whole read path
CBL0 BL VSS 8f
CBLB0 BLB VSS 8f
CBL1 BL1 VSS 8f
CBLB1 BLB1 VSS 8f
CBL2 BL2 VSS 8f
CBLB2 BLB2 VSS 8f
CBL3 BL3 VSS 8f
CBLB3 BLB3 VSS 8f
CBLM BLM VSS 3f
CBLBM BLBM VSS 3f
CPREB PREB VSS 3f
CEQB EQB VSS 3f
CWLEN WLEN VSS 8f
CSE SE VSS 2f
CSEB SEB VSS 2f
.ends

.param code=0 pa1=0 na1=0 pa2=0 na2=0 pr1=0 nr1=0 pr2=0 nr2=0
.param t5={code<0?0:vdd} mag={abs(code)}
.param t0={floor(mag/1)-2*floor(mag/2)>0.5?vdd:0}
.param t1={floor(mag/2)-2*floor(mag/4)>0.5?vdd:0}
.param t2={floor(mag/4)-2*floor(mag/8)>0.5?vdd:0}
.param t3={floor(mag/8)-2*floor(mag/16)>0.5?vdd:0}
.param t4={floor(mag/16)-2*floor(mag/32)>0.5?vdd:0}

* supplies: array side, product amplifier, rail-fed amplifier
VDD vdd 0 {vdd}
VSA vddsa 0 {vdd}
VSR vddsr 0 {vdd}

* 200 MHz clock, falling at 7.5 ns and 12.5 ns
VCLK clk_src 0 pulse(0 {vdd} 4.975n 50p 50p 2.45n 5n)
RCLK clk_src clk 200

xa clk bl_a blb_a blm_a blbm_a se_a seb_a vdd 0 sense_column
xr clk bl_r blb_r blm_r blbm_r se_r seb_r vdd 0 sense_column

xsa blm_a blbm_a se_a seb_a tr0 tr1 tr2 tr3 tr4 tr5 dout_a vddsa 0 sense_amp
xsr blm_r blbm_r se_r seb_r 0 tr0 tr1 tr2 tr3 tr4 tr5 dout_r vddsr 0 sense_amp_core
CDA dout_a 0 10f
CDR dout_r 0 10f

* trim code, held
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

* bitline sinks
* Each sink is on from 0.25 ns after the CLK fall and is cut as SE rises, so the split holds at its value at SE.
* The window sources give the sink's value in amperes as volts. Cycle 1 sets the opposite decision with three
* times the current, and cycle 2 is measured.
VWPA wpa 0 pwl(0 0 7.75n 0 7.8n {pa1} 9.9n {pa1} 9.95n 0 12.75n 0 12.8n {pa2} 14.9n {pa2} 14.95n 0)
VWNA wna 0 pwl(0 0 7.75n 0 7.8n {na1} 9.9n {na1} 9.95n 0 12.75n 0 12.8n {na2} 14.9n {na2} 14.95n 0)
VWPR wpr 0 pwl(0 0 7.75n 0 7.8n {pr1} 9.9n {pr1} 9.95n 0 12.75n 0 12.8n {pr2} 14.9n {pr2} 14.95n 0)
VWNR wnr 0 pwl(0 0 7.75n 0 7.8n {nr1} 9.9n {nr1} 9.95n 0 12.75n 0 12.8n {nr2} 14.9n {nr2} 14.95n 0)
BSPA bl_a 0 I = v(wpa) * max(0, 1 - v(se_a) / {vdd})
BSNA blb_a 0 I = v(wna) * max(0, 1 - v(se_a) / {vdd})
BSPR bl_r 0 I = v(wpr) * max(0, 1 - v(se_r) / {vdd})
BSNR blb_r 0 I = v(wnr) * max(0, 1 - v(se_r) / {vdd})

* the output latches start set, so that the operating point has no balanced latch to settle (it failed at ss_cold)
.ic v(xsa.xcore.ql)={vdd} v(xsa.xcore.qlb)=0 v(xsr.ql)={vdd} v(xsr.qlb)=0
+ v(xa.xc0.q)={vdd} v(xa.xc0.qb)=0 v(xa.xc1.q)=0 v(xa.xc1.qb)={vdd} v(xa.xc2.q)={vdd} v(xa.xc2.qb)=0 v(xa.xc3.q)=0 v(xa.xc3.qb)={vdd}
+ v(xa.xc4.q)={vdd} v(xa.xc4.qb)=0 v(xa.xc5.q)=0 v(xa.xc5.qb)={vdd} v(xa.xc6.q)={vdd} v(xa.xc6.qb)=0 v(xa.xc7.q)=0 v(xa.xc7.qb)={vdd}
+ v(xa.xc8.q)={vdd} v(xa.xc8.qb)=0 v(xa.xc9.q)=0 v(xa.xc9.qb)={vdd} v(xa.xc10.q)={vdd} v(xa.xc10.qb)=0 v(xa.xc11.q)=0 v(xa.xc11.qb)={vdd}
+ v(xa.xc12.q)={vdd} v(xa.xc12.qb)=0 v(xa.xc13.q)=0 v(xa.xc13.qb)={vdd} v(xa.xc14.q)={vdd} v(xa.xc14.qb)=0 v(xa.xc15.q)=0 v(xa.xc15.qb)={vdd}
+ v(xr.xc0.q)={vdd} v(xr.xc0.qb)=0 v(xr.xc1.q)=0 v(xr.xc1.qb)={vdd} v(xr.xc2.q)={vdd} v(xr.xc2.qb)=0 v(xr.xc3.q)=0 v(xr.xc3.qb)={vdd}
+ v(xr.xc4.q)={vdd} v(xr.xc4.qb)=0 v(xr.xc5.q)=0 v(xr.xc5.qb)={vdd} v(xr.xc6.q)={vdd} v(xr.xc6.qb)=0 v(xr.xc7.q)=0 v(xr.xc7.qb)={vdd}
+ v(xr.xc8.q)={vdd} v(xr.xc8.qb)=0 v(xr.xc9.q)=0 v(xr.xc9.qb)={vdd} v(xr.xc10.q)={vdd} v(xr.xc10.qb)=0 v(xr.xc11.q)=0 v(xr.xc11.qb)={vdd}
+ v(xr.xc12.q)={vdd} v(xr.xc12.qb)=0 v(xr.xc13.q)=0 v(xr.xc13.qb)={vdd} v(xr.xc14.q)={vdd} v(xr.xc14.qb)=0 v(xr.xc15.q)=0 v(xr.xc15.qb)={vdd}

.csparam vddc={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.save v(clk) v(se_a) v(se_r) v(blm_a) v(blbm_a) v(blm_r) v(blbm_r) v(dout_a) v(dout_r)
+ v(xsa.xcore.cdp) v(xsa.xcore.cdn) i(vsa)

.control
* Vectors made before the first run live in the constant plot and outlast every run. Those made after a run
* belong to its plot only, so every figure that is carried from run to run is declared here.
let half = $&vddc / 2
let unit_a = 2e-6
let unit_r = 2e-6
let strong_a = 3 * unit_a
let strong_r = 3 * unit_r
let codes = vector(3)
let codes[1] = 31
let codes[2] = -31
let codevalue = 0
let worst_a = 0
let worst_r = 0
let split_min = 1
let split_max = 0
let decap_min = $&vddc
let idle_max = 0
let broken = 0
let c = 0
let data = 0

* sink values that give 80 mV at SE, from one run at 2 uA
alterparam pa1 = $&strong_a
alterparam pr1 = $&strong_r
alterparam na2 = $&unit_a
alterparam nr2 = $&unit_r
reset
tran 10p 15.5n
let tse_a = -1
let tse_r = -1
meas tran tse_a when v(se_a)=$&half rise=1 td=12n
meas tran tse_r when v(se_r)=$&half rise=1 td=12n
if tse_a lt 0 or tse_r lt 0
  echo "error: no SE in the access phase of cycle 2"
  quit 1
end
meas tran sp_a find v(blm_a) at=$&tse_a
meas tran sn_a find v(blbm_a) at=$&tse_a
meas tran sp_r find v(blm_r) at=$&tse_r
meas tran sn_r find v(blbm_r) at=$&tse_r
let unit_a = unit_a * 0.08 / (sp_a - sn_a)
let unit_r = unit_r * 0.08 / (sp_r - sn_r)
let strong_a = 3 * unit_a
let strong_r = 3 * unit_r

* worst of both data values at TRIM 0, +31 and -31
while c lt 3
  let codevalue = codes[c]
  alterparam code = $&codevalue
  let data = 0
  while data lt 2
    if data gt 0
      alterparam pa1 = $&strong_a
      alterparam pr1 = $&strong_r
      alterparam na1 = 0
      alterparam nr1 = 0
      alterparam pa2 = 0
      alterparam pr2 = 0
      alterparam na2 = $&unit_a
      alterparam nr2 = $&unit_r
    else
      alterparam pa1 = 0
      alterparam pr1 = 0
      alterparam na1 = $&strong_a
      alterparam nr1 = $&strong_r
      alterparam pa2 = $&unit_a
      alterparam pr2 = $&unit_r
      alterparam na2 = 0
      alterparam nr2 = 0
    end
    reset
    tran 10p 15.5n

    let tse_a = -1
    let tse_r = -1
    let tout_a = -1
    let tout_r = -1
    meas tran tse_a when v(se_a)=$&half rise=1 td=12n
    meas tran tse_r when v(se_r)=$&half rise=1 td=12n
    if tse_a lt 0 or tse_r lt 0
      echo "error: no SE in the access phase of cycle 2"
      quit 1
    end
    meas tran tout_a when v(dout_a)=$&half cross=1 td=$&tse_a
    meas tran tout_r when v(dout_r)=$&half cross=1 td=$&tse_r
    meas tran before_a find v(dout_a) at=$&tse_a
    meas tran before_r find v(dout_r) at=$&tse_r
    meas tran after_a find v(dout_a) at=15.4n
    meas tran after_r find v(dout_r) at=15.4n
    meas tran sp_a find v(blm_a) at=$&tse_a
    meas tran sn_a find v(blbm_a) at=$&tse_a
    meas tran sp_r find v(blm_r) at=$&tse_r
    meas tran sn_r find v(blbm_r) at=$&tse_r
    meas tran decap_p find v(xsa.xcore.cdp) at=$&tse_a
    meas tran decap_n find v(xsa.xcore.cdn) at=$&tse_a
    meas tran idle avg i(vsa) from=11.9n to=12.45n

    * the decision must flip DOUT in cycle 2 to the value of the data
    let wrong_a = (before_a gt half) ne (data lt 1)
    let wrong_a = wrong_a or ((after_a gt half) ne (data gt 0)) or (tout_a lt 0)
    let wrong_r = (before_r gt half) ne (data lt 1)
    let wrong_r = wrong_r or ((after_r gt half) ne (data gt 0)) or (tout_r lt 0)
    if wrong_a
      echo "error: product amplifier, TRIM $&codevalue, data $&data: DOUT did not switch to the data"
      let broken = 1
    end
    if wrong_r
      echo "error: rail-fed amplifier, TRIM $&codevalue, data $&data: DOUT did not switch to the data"
      let broken = 1
    end

    let delay_a = (tout_a - tse_a) * 1e9
    let delay_r = (tout_r - tse_r) * 1e9
    echo "case trim $&codevalue data $&data: product $&delay_a ns, rail-fed $&delay_r ns"
    if delay_a gt worst_a
      let worst_a = delay_a
    end
    if delay_r gt worst_r
      let worst_r = delay_r
    end
    let split_a = abs(sp_a - sn_a)
    let split_r = abs(sp_r - sn_r)
    if split_a lt split_min
      let split_min = split_a
    end
    if split_r lt split_min
      let split_min = split_r
    end
    if split_a gt split_max
      let split_max = split_a
    end
    if split_r gt split_max
      let split_max = split_r
    end
    if decap_p lt decap_min
      let decap_min = decap_p
    end
    if decap_n lt decap_min
      let decap_min = decap_n
    end
    if abs(idle) gt idle_max
      let idle_max = abs(idle)
    end
    let data = data + 1
  end
  let c = c + 1
end

let split_min_mv = split_min * 1000
let split_max_mv = split_max * 1000
let decap_at_se_v = decap_min
let decap_at_se_ratio = decap_min / $&vddc
let sa_idle_ua = idle_max * 1e6
echo "split_min_mv = $&split_min_mv"
echo "split_max_mv = $&split_max_mv"
echo "decap_at_se_v = $&decap_at_se_v"
echo "decap_at_se_ratio = $&decap_at_se_ratio"
echo "sa_idle_ua = $&sa_idle_ua"
if broken
  echo "error: a decision was wrong, so no delay is printed"
  quit 1
end
echo "t_se_dout_ns = $&worst_a"
echo "t_se_dout_railfed_ns = $&worst_r"
.endc
.end
