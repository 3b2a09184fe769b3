PUF cell headroom

* supply and row enable, run at the low supply
vdd vdd 0 {vdd}
vrow row 0 {vdd}

* 16 cells, each with its own mismatch, bitline held at 100 mV
x0 vdd 0 0 row bl0 puf_cell
vb0 bl0 0 0.1
x1 vdd 0 0 row bl1 puf_cell
vb1 bl1 0 0.1
x2 vdd 0 0 row bl2 puf_cell
vb2 bl2 0 0.1
x3 vdd 0 0 row bl3 puf_cell
vb3 bl3 0 0.1
x4 vdd 0 0 row bl4 puf_cell
vb4 bl4 0 0.1
x5 vdd 0 0 row bl5 puf_cell
vb5 bl5 0 0.1
x6 vdd 0 0 row bl6 puf_cell
vb6 bl6 0 0.1
x7 vdd 0 0 row bl7 puf_cell
vb7 bl7 0 0.1
x8 vdd 0 0 row bl8 puf_cell
vb8 bl8 0 0.1
x9 vdd 0 0 row bl9 puf_cell
vb9 bl9 0 0.1
x10 vdd 0 0 row bl10 puf_cell
vb10 bl10 0 0.1
x11 vdd 0 0 row bl11 puf_cell
vb11 bl11 0 0.1
x12 vdd 0 0 row bl12 puf_cell
vb12 bl12 0 0.1
x13 vdd 0 0 row bl13 puf_cell
vb13 bl13 0 0.1
x14 vdd 0 0 row bl14 puf_cell
vb14 bl14 0 0.1
x15 vdd 0 0 row bl15 puf_cell
vb15 bl15 0 0.1

.control
set num_threads=1

* every transistor's V_DS and V_DSAT; the scoring finds M2 and M4 by their nets in cells.spice
option temp=-40
op
show m : vds vdsat > headroom_cold.txt
let vpg_mv = 1000 * v(x0.pg)
print vpg_mv

option temp=125
op
show m : vds vdsat > headroom_hot.txt
.endc
.end
