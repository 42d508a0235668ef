cell static noise margin in hold and read

VDD vdd 0 {vdd}
VD d 0 0

* Each half of the butterfly comes from its own cell, with one storage node forced so that Q - QB follows
* the sweep. Along that diagonal the other node has one solution, and half the gap between the two cells'
* Q + QB is the side of the square that fits there. The sources reach the storage nodes by their flattened
* names (xha.q), which ngspice joins to the cell's own nets. Under mismatch the two halves come from
* different cells, which is still a fair draw because a cell's two halves vary independently.

* hold, word line off
XHA vdd vdd 0 vdd 0 sram_cell
XHB vdd vdd 0 vdd 0 sram_cell
EHA xha.q 0 vol='v(d) + v(xha.qb)'
EHB xhb.qb 0 vol='v(xhb.q) - v(d)'

* read, word line on and bitlines at VDD
XRA vdd vdd vdd vdd 0 sram_cell
XRB vdd vdd vdd vdd 0 sram_cell
ERA xra.q 0 vol='v(d) + v(xra.qb)'
ERB xrb.qb 0 vol='v(xrb.q) - v(d)'

.options method=gear reltol=1e-4 rshunt=1e11
.dc VD -1.4 1.4 0.005
.control
run
let hold = (v(xha.q) + v(xha.qb) - v(xhb.q) - v(xhb.qb))/2
let read = (v(xra.q) + v(xra.qb) - v(xrb.q) - v(xrb.qb))/2
* largest square in each lobe
meas dc hold_left max hold from=-1.4 to=0
meas dc hold_right min hold from=0 to=1.4
meas dc read_left max read from=-1.4 to=0
meas dc read_right min read from=0 to=1.4
* smaller lobe
let snm_hold_mv = 1e3*(hold_left - hold_right - abs(hold_left + hold_right))/2
let snm_read_mv = 1e3*(read_left - read_right - abs(read_left + read_right))/2
echo "snm_hold_mv = $&snm_hold_mv"
echo "snm_read_mv = $&snm_read_mv"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
