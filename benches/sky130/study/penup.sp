PUF tile loops started by PEN with the supply up

* PEN rises at 10 ns, rows 0 to 7 enabled, bitlines free, amplifiers in reset
.param tpen = 10n tstop = 500n
.csparam tpenc = {tpen} tstopc = {tstop}
vdd vdd 0 {vdd}
vpen pen 0 pwl(0 0 {tpen} 0 {tpen + 0.1n} {vdd})
vc on 0 {vdd}
voff off 0 0
veq eq 0 0
vsa saen 0 {vdd}
xtile pen on on on on on on on on off off off off off off off off eq saen r0 r1 r2 r3 r4 r5 r6 r7 vdd 0
+ puf_tile

.control
set num_threads=1
option method=gear
tran 0.5n $&tstopc

* time after the PEN edge at which every bitline is within 1 % of its final level for good
let late = tstopc - 1n
let edge = tpenc + 0.05n
let settle = vector(9)
let k = 0
while k < 9
  meas tran level$&k find v(xtile.bl$&k) at=$&late
  let distance$&k = abs(v(xtile.bl$&k) - level$&k) / level$&k + (time lt edge)
  meas tran settle$&k when distance$&k=0.01 cross=last
  let settle[$&k] = settle$&k
  let k = k + 1
end
let t_pu_ns = 1e9 * (vecmax(settle) - tpenc)
let bitline_mv = 1000 * vecmin(level0)
print t_pu_ns bitline_mv
.endc
.end
