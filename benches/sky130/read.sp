PUF tile read: decision time and energy of a read that follows an opposite one

* read cycle: the previous read's hold until t0, idle from t0 for teq, challenge at tc, sense tact later,
* release after tchal, hold for thold, next idle at t1
.param teq = 2n tact = 4n tchal = 7n thold = 1n edge = 50p
.param t0 = 0.5n tc = {t0 + teq} t1 = {tc + tchal + thold}
* settled = 1 starts from a long idle; settled = 0 starts from latches held by the .ic below
.param settled = 1
.csparam vddc = {vdd} t0c = {t0} tcc = {tc} t1c = {t1} tactc = {tact} teqc = {teq}
.param icx0 = 0 icx1 = 0 icx2 = 0 icx3 = 0 icx4 = 0 icx5 = 0 icx6 = 0 icx7 = 0 icx8 = 0 icx9 = 0
.param icy0 = 0 icy1 = 0 icy2 = 0 icy3 = 0 icy4 = 0 icy5 = 0 icy6 = 0 icy7 = 0 icy8 = 0 icy9 = 0

* supply, enable and controls
vdd vdd 0 {vdd}
vpen pen 0 {vdd}
veq eq 0 pwl(0 {settled*vdd} {t0} {settled*vdd} {t0 + edge} {vdd} {tc + 0.5n} {vdd} {tc + 0.5n + edge} 0
+ {t1} 0 {t1 + edge} {vdd})
vsa saen 0 pwl(0 {settled*vdd} {t0} {settled*vdd} {t0 + edge} {vdd} {tc + tact} {vdd} {tc + tact + edge} 0
+ {t1} 0 {t1 + edge} {vdd})
vc on 0 pwl(0 0 {tc} 0 {tc + edge} {vdd} {tc + tchal} {vdd} {tc + tchal + edge} 0)
voff off 0 0

* the tile, rows 0 to 7 active
xtile pen on on on on on on on on off off off off off off off off eq saen r0 r1 r2 r3 r4 r5 r6 r7 vdd 0
+ puf_tile

* a register input on every response bit
cr0 r0 0 2f
cr1 r1 0 2f
cr2 r2 0 2f
cr3 r3 0 2f
cr4 r4 0 2f
cr5 r5 0 2f
cr6 r6 0 2f
cr7 r7 0 2f

* latch nodes of every amplifier at the start; all low is the reset state
.ic v(xtile.xsa0.x)={icx0*vdd} v(xtile.xsa0.y)={icy0*vdd} v(xtile.xsa1.x)={icx1*vdd} v(xtile.xsa1.y)={icy1*vdd}
.ic v(xtile.xsa2.x)={icx2*vdd} v(xtile.xsa2.y)={icy2*vdd} v(xtile.xsa3.x)={icx3*vdd} v(xtile.xsa3.y)={icy3*vdd}
.ic v(xtile.xsa4.x)={icx4*vdd} v(xtile.xsa4.y)={icy4*vdd} v(xtile.xsa5.x)={icx5*vdd} v(xtile.xsa5.y)={icy5*vdd}
.ic v(xtile.xsa6.x)={icx6*vdd} v(xtile.xsa6.y)={icy6*vdd} v(xtile.xsa7.x)={icx7*vdd} v(xtile.xsa7.y)={icy7*vdd}
.ic v(xtile.xsa8.x)={icx8*vdd} v(xtile.xsa8.y)={icy8*vdd} v(xtile.xsa9.x)={icx9*vdd} v(xtile.xsa9.y)={icy9*vdd}

.control
set num_threads=1
option method=gear

* read once from a settled start
let tstop = t1c + 0.2n
let tsample = t1c - 0.1n
tran 10p $&tstop
meas tran supply find v(vdd) at=0.1n
let half = supply/2
meas tran latch0 find v(xtile.xsa0.x) at=$&tsample
meas tran latch1 find v(xtile.xsa1.x) at=$&tsample
meas tran latch2 find v(xtile.xsa2.x) at=$&tsample
meas tran latch3 find v(xtile.xsa3.x) at=$&tsample
meas tran latch4 find v(xtile.xsa4.x) at=$&tsample
meas tran latch5 find v(xtile.xsa5.x) at=$&tsample
meas tran latch6 find v(xtile.xsa6.x) at=$&tsample
meas tran latch7 find v(xtile.xsa7.x) at=$&tsample
meas tran latch8 find v(xtile.xsa8.x) at=$&tsample
meas tran latch9 find v(xtile.xsa9.x) at=$&tsample
let k = 0
while k < 8
  meas tran final$&k find v(r$&k) at=$&tsample
  let bit$&k = final$&k gt half
  let k = k + 1
end

* hold every latch in the state opposite to that read
alterparam settled = 0
let k = 0
while k < 10
  let high = latch$&k gt half
  let low = 1 - high
  alterparam icx$&k = $&low
  alterparam icy$&k = $&high
  let k = k + 1
end
reset

* read again after teq
tran 10p $&tstop
meas tran supply find v(vdd) at=0.1n
let half = supply/2
let band = supply/10
let edge50 = tcc + 25p
let early = edge50 - 0.2n
let late = t1c - 0.05n
let before = t0c - 0.1n
let tsense = tcc + tactc
let settle = vector(8)
let differ_bits = 0
let opposite_bits = 0
let unsettled_bits = 0
let ones = 0
let k = 0
while k < 8
  meas tran start$&k find v(r$&k) at=$&before
  meas tran final$&k find v(r$&k) at=$&tsample
  let bit = final$&k gt half
  let rail = bit * supply
  let differ_bits = differ_bits + (bit ne tran1.bit$&k)
  let opposite_bits = opposite_bits + ((start$&k gt half) ne tran1.bit$&k)
  let unsettled_bits = unsettled_bits + (abs(final$&k - rail) gt band)
  let ones = ones + bit
  let distance$&k = abs(v(r$&k) - rail) + 2 * supply * (time lt edge50)
  meas tran settle$&k when distance$&k=$&band cross=last from=$&early to=$&late
  let settle[$&k] = settle$&k
  let k = k + 1
end

* smallest bitline difference at the sense edge
let k = 0
while k < 9
  meas tran line$&k find v(xtile.bl$&k) at=$&tsense
  let k = k + 1
end
let gap = vector(8)
let k = 0
while k < 8
  let next = k + 1
  let gap[$&k] = abs(line$&next - line$&k)
  let k = k + 1
end
let min_dv_uv = 1e6 * vecmin(gap)

* supply energy over the measured cycle, idle to idle
meas tran charge integ i(vdd) from=$&t0c to=$&t1c
let energy_pj_per_bit = -1e12 * charge * supply / 8
let decision_ns = 1e9 * (vecmax(settle) - edge50)
let decision_seen_ns = decision_ns
let energy_seen_pj = energy_pj_per_bit

set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(on) v(saen) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) i(vdd)

* the figures of the rows only when both reads agree, from latches that started opposite
print differ_bits opposite_bits unsettled_bits ones min_dv_uv
print energy_seen_pj
if unsettled_bits = 0
  print decision_seen_ns
end
if differ_bits > 0
  echo "read after an opposite one differs from the settled read: no figures"
else
  if opposite_bits < 8
    echo "the latches did not start opposite: no figures"
  else
    print energy_pj_per_bit
    if unsettled_bits > 0
      echo "a bit is not at its rail before the next idle: no decision time"
    else
      print decision_ns
    end
  end
end
.endc
.end
