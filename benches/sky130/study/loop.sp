PUF cell loop current against its open-loop halves

* supply and row enable
vdd vdd 0 {vdd}
vrow row 0 {vdd}

* the cell, bitline held at 100 mV
x0 vdd 0 0 row bl puf_cell
vb bl 0 0.1

* open loop: M1 as a diode and M2 at the loop's drain voltage, sharing one gate, with the cell's sizes,
* which the scoring checks against cells.spice
vg g 0 0.7
vm1 g d1 0
vd2 d2 0 1.1
xm1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xm2 d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

.control
set num_threads=1

* closed loop; the scoring finds M1 and M2 by their nets in cells.spice
op
show m : vth id > loop_show.txt
let out_ua = 1e6 * i(vb)
let vgs_mv = 1000 * v(x0.ng)
let vpg_mv = 1000 * v(x0.pg)
print out_ua vgs_mv vpg_mv

* open loop: the current at which both halves need the same gate voltage
dc vg 0.4 1.0 1m
let i1 = i(vm1)
let i2 = -i(vd2)
meas dc vcross_v when i1=i2
meas dc open_loop_a find i1 when i1=i2
let open_loop_ua = 1e6 * open_loop_a
print open_loop_ua
.endc
.end
