device probe
XMN d g 0 0 sg13_lv_nmos w=1u l=0.13u
XMP dp gp vdd vdd sg13_lv_pmos w=1u l=0.13u
VDD vdd 0 {vdd}
Vd d 0 0.5
Vg g 0 0.5
Vdp dp 0 0.5
Vgp gp 0 0.5
.control
let vg = 0.3
while vg < 0.85
  alter vg dc = $&vg
  let vgpv = 1.08 - vg
  alter vgp dc = $&vgpv
  op
  let in = -i(vd)*1e6
  let ip = i(vdp)*1e6
  echo "vgs $&vg  in_ua $&in  ip_ua $&ip"
  let vg = vg + 0.1
end
.endc
.end
