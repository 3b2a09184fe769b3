PUF cell power-up after a supply ramp, from the idle state and with PEN tied to the supply

* supply, tile enable and row enables; the control block reshapes the supply and PEN
.param window=2u
* the two transients that start from a supply ramp last window
vwin win 0 {window}
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vpen pen 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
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

* Gear integration, as in the output-switch bench
.option method=gear

.control
set num_threads=1

* settled operating point
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let span = v(win)
let step = v(win) / 2000
set span = "$&span"
set step = "$&step"
set wr_singlescale
set wr_vecnames
let i_op_ua = 1e6 * i(vb0)
print i_op_ua
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > powerup_op.txt

* supply ramp from zero over 100 ns with PEN low, then PEN rises at 110 ns
alter @vdd[pwl] = [ 0 0 100n $supply ]
alter @vpen[pwl] = [ 0 0 110n 0 110.1n $supply ]
tran $step $span
linearize
wrdata powerup_ramp.txt i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) 

* idle state with PEN low, then PEN rises at 10 ns
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @vpen[pwl] = [ 0 0 10n 0 10.1n $supply ]
tran 1n 2u
linearize
wrdata powerup_idle.txt i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) 

* PEN tied to the supply through a ramp from zero, which leaves the loop to start from leakage
alter @vdd[pwl] = [ 0 0 100n $supply ]
alter @vpen[pwl] = [ 0 0 100n $supply ]
tran $step $span
linearize
wrdata powerup_tied.txt i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) 
.endc
.end
