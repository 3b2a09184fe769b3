PUF tile loop ground above VSS through the PEN footer

* every loop biased, rows 0 to 7 enabled, amplifiers in reset
vdd vdd 0 {vdd}
vpen pen 0 {vdd}
vc on 0 {vdd}
voff off 0 0
veq eq 0 {vdd}
vsa saen 0 {vdd}
xtile pen on on on on on on on on off off off off off off off off eq saen r0 r1 r2 r3 r4 r5 r6 r7 vdd 0
+ puf_tile

* a lone footer device at 1.19 mA, about the loop current of the whole tile at ff_cold
ifoot vdd dref 1.19m
xref dref pen 0 0 sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=24

.control
set num_threads=1
op
let vloop_mv = 1000 * v(xtile.vloop)
let lone_mv = 1000 * v(dref)
let supply_ma = -1000 * (i(vdd) + 1.19m)
print vloop_mv lone_mv supply_ma
.endc
.end
