PUF cell start from a high-current state

* supply, tile enable and row enables, all high
vdd vdd 0 {vdd}
vpen pen 0 {vdd}
erow row 0 vdd 0 1

* PEN footer for 16 cells, 16/144 of the tile's
xfoot vloop pen 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15

* cells, bitline held at 100 mV through an ammeter each
x0 vdd 0 vloop row bl0 puf_cell
vb0 bl0 0 0.1
x1 vdd 0 vloop row bl1 puf_cell
vb1 bl1 0 0.1
x2 vdd 0 vloop row bl2 puf_cell
vb2 bl2 0 0.1
x3 vdd 0 vloop row bl3 puf_cell
vb3 bl3 0 0.1
x4 vdd 0 vloop row bl4 puf_cell
vb4 bl4 0 0.1
x5 vdd 0 vloop row bl5 puf_cell
vb5 bl5 0 0.1
x6 vdd 0 vloop row bl6 puf_cell
vb6 bl6 0 0.1
x7 vdd 0 vloop row bl7 puf_cell
vb7 bl7 0 0.1
x8 vdd 0 vloop row bl8 puf_cell
vb8 bl8 0 0.1
x9 vdd 0 vloop row bl9 puf_cell
vb9 bl9 0 0.1
x10 vdd 0 vloop row bl10 puf_cell
vb10 bl10 0 0.1
x11 vdd 0 vloop row bl11 puf_cell
vb11 bl11 0 0.1
x12 vdd 0 vloop row bl12 puf_cell
vb12 bl12 0 0.1
x13 vdd 0 vloop row bl13 puf_cell
vb13 bl13 0 0.1
x14 vdd 0 vloop row bl14 puf_cell
vb14 bl14 0 0.1
x15 vdd 0 vloop row bl15 puf_cell
vb15 bl15 0 0.1

* PMOS gates pulled to ground and NMOS gates to the supply for the start of the transient only
.ic v(x0.pg)=0 v(x0.ng)={vdd}
.ic v(x1.pg)=0 v(x1.ng)={vdd}
.ic v(x2.pg)=0 v(x2.ng)={vdd}
.ic v(x3.pg)=0 v(x3.ng)={vdd}
.ic v(x4.pg)=0 v(x4.ng)={vdd}
.ic v(x5.pg)=0 v(x5.ng)={vdd}
.ic v(x6.pg)=0 v(x6.ng)={vdd}
.ic v(x7.pg)=0 v(x7.ng)={vdd}
.ic v(x8.pg)=0 v(x8.ng)={vdd}
.ic v(x9.pg)=0 v(x9.ng)={vdd}
.ic v(x10.pg)=0 v(x10.ng)={vdd}
.ic v(x11.pg)=0 v(x11.ng)={vdd}
.ic v(x12.pg)=0 v(x12.ng)={vdd}
.ic v(x13.pg)=0 v(x13.ng)={vdd}
.ic v(x14.pg)=0 v(x14.ng)={vdd}
.ic v(x15.pg)=0 v(x15.ng)={vdd}

* Gear integration, as in the output-switch bench
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settled operating point, which the initial conditions do not touch
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > high_op.txt

* release from the high-current state
tran 1n 1u
linearize
wrdata high_tran.txt i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) 
let i_start_ua = 1e6 * i(vb0)[0]
print i_start_ua
.endc
.end
