cell read current

VDD vdd 0 {vdd}
* BL held at VDD through an ammeter
VBL vdd bl 0
XCELL bl vdd wl vdd 0 sram_cell
VWL wls 0 pwl(0 0 0.5n 0 0.55n {vdd})
RWL wls wl 1k

* stored 0 on the BL side
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.options method=gear reltol=1e-4 rshunt=1e11
.tran 2p 2n
.control
run
meas tran iread avg i(vbl) from=1.5n to=2n
meas tran qmax max v(xcell.q) from=0.5n to=2n
let i_read_ua = iread*1e6
let q_read_mv = qmax*1e3
echo "i_read_ua = $&i_read_ua"
echo "q_read_mv = $&q_read_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
