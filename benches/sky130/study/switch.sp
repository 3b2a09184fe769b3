PUF cell output switch

* supply; the row enable rises at 2 ns in 100 ps, as the row buffer drives it
vdd vdd 0 {vdd}
vrow row 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})

* extra coupling from the row line to the loop gates, zero in the drawn cell
.param cpg=0 cng=0

* 16 cells, each with its own mismatch, bitline held at 100 mV through its own ammeter
x0 vdd 0 0 row bl0 puf_cell
vb0 bl0 0 0.1
cpg0 row x0.pg {cpg}
cng0 row x0.ng {cng}
x1 vdd 0 0 row bl1 puf_cell
vb1 bl1 0 0.1
cpg1 row x1.pg {cpg}
cng1 row x1.ng {cng}
x2 vdd 0 0 row bl2 puf_cell
vb2 bl2 0 0.1
cpg2 row x2.pg {cpg}
cng2 row x2.ng {cng}
x3 vdd 0 0 row bl3 puf_cell
vb3 bl3 0 0.1
cpg3 row x3.pg {cpg}
cng3 row x3.ng {cng}
x4 vdd 0 0 row bl4 puf_cell
vb4 bl4 0 0.1
cpg4 row x4.pg {cpg}
cng4 row x4.ng {cng}
x5 vdd 0 0 row bl5 puf_cell
vb5 bl5 0 0.1
cpg5 row x5.pg {cpg}
cng5 row x5.ng {cng}
x6 vdd 0 0 row bl6 puf_cell
vb6 bl6 0 0.1
cpg6 row x6.pg {cpg}
cng6 row x6.ng {cng}
x7 vdd 0 0 row bl7 puf_cell
vb7 bl7 0 0.1
cpg7 row x7.pg {cpg}
cng7 row x7.ng {cng}
x8 vdd 0 0 row bl8 puf_cell
vb8 bl8 0 0.1
cpg8 row x8.pg {cpg}
cng8 row x8.ng {cng}
x9 vdd 0 0 row bl9 puf_cell
vb9 bl9 0 0.1
cpg9 row x9.pg {cpg}
cng9 row x9.ng {cng}
x10 vdd 0 0 row bl10 puf_cell
vb10 bl10 0 0.1
cpg10 row x10.pg {cpg}
cng10 row x10.ng {cng}
x11 vdd 0 0 row bl11 puf_cell
vb11 bl11 0 0.1
cpg11 row x11.pg {cpg}
cng11 row x11.ng {cng}
x12 vdd 0 0 row bl12 puf_cell
vb12 bl12 0 0.1
cpg12 row x12.pg {cpg}
cng12 row x12.ng {cng}
x13 vdd 0 0 row bl13 puf_cell
vb13 bl13 0 0.1
cpg13 row x13.pg {cpg}
cng13 row x13.ng {cng}
x14 vdd 0 0 row bl14 puf_cell
vb14 bl14 0 0.1
cpg14 row x14.pg {cpg}
cng14 row x14.ng {cng}
x15 vdd 0 0 row bl15 puf_cell
vb15 bl15 0 0.1
cpg15 row x15.pg {cpg}
cng15 row x15.ng {cng}

* Gear integration, because the trapezoidal rule rings at 20 ps steps on the row edge
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled current with the row enabled
op
let iop0 = i(vb0)
set iop = "$&iop0"
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > switch_op.txt

* row edge from the idle state
tran 20p 30n
wrdata switch_tran.txt i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) 
meas tran i1ns find i(vb0) at=3.05n
let switch_1ns_pct = 100 * i1ns / $iop
print switch_1ns_pct
.endc
.end
