PUF amplifier trip points without mismatch, beside a dummy and inside the row

* supply and one read: challenge edge at 1 ns, sense at 7 ns
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 1.5n 50p 50p 8.5n 40n)
vsa saen 0 pulse({vdd} 0 7n 50p 50p 5n 40n)
vrow row 0 pulse(0 {vdd} 1n 50p 50p 10n 40n)

* four columns, rows 0 to 7 on
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol2 vdd 0 0 bl2 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol3 vdd 0 0 bl3 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* stepped currents into the right bitline of the amplifier under test
.param step1=0 step2=0
istep1 vdd bl1 {step1}
istep2 vdd bl2 {step2}

* ammeters into the inputs of the two amplifiers under test
vl1 bl0 l1 0
vr1 bl1 r1 0
vl2 bl1 l2 0
vr2 bl2 r2 0

* dummy, amplifier beside it, inner amplifier, amplifier, dummy
xd0 vdd 0 far0 bl0 eq saen o0 ob0 puf_sa
xa1 vdd 0 l1 r1 eq saen out1 outb1 puf_sa
xa2 vdd 0 l2 r2 eq saen out2 outb2 puf_sa
xa3 vdd 0 bl2 bl3 eq saen out3 outb3 puf_sa
xd4 vdd 0 bl3 far4 eq saen o4 ob4 puf_sa

.control
set num_threads=1
option method=gear

* bitline level before the sense edge with no step
tran 10p 7n
meas tran level find v(bl1) at=6.95n
let level = 1000 * level
set level = "$&level"
destroy all

* bisect each amplifier's step until its output flips, then read its input difference there
foreach position 1 2
  let low = -1u
  let high = 1u
  let k = 0
  while k < 12
    let middle = (low + high)/2
    alterparam step$position = $&middle
    reset
    tran 10p 11n
    meas tran decided find v(out$position) at=10.9n
    meas tran supply find v(vdd) at=1n
    if decided > supply/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let k = k + 1
  end
  let middle = (low + high)/2
  alterparam step$position = $&middle
  reset
  tran 10p 7n
  meas tran left find i(vl$position) at=6.95n
  meas tran right find i(vr$position) at=6.95n
  let position_left = $position - 1
  meas tran vleft find v(bl$&position_left) at=6.95n
  meas tran vright find v(bl$position) at=6.95n
  let difference = 1e9 * (right - left)
  let voltage = 1e6 * (vright - vleft)
  let injected = 1e9 * middle
  set volts$position = "$&voltage"
  set injected$position = "$&injected"
  let width = 1e9 * (high - low)
  set trip$position = "$&difference"
  set width$position = "$&width"
  alterparam step$position = 0
  destroy all
end
let trip_dummy_na = $trip1
let trip_inner_na = $trip2
let step_na = $width1
let injected_dummy_na = $injected1
let injected_inner_na = $injected2
let bitline_dummy_uv = $volts1
let bitline_inner_uv = $volts2
let bitline_mv = $level
print trip_dummy_na trip_inner_na injected_dummy_na injected_inner_na bitline_dummy_uv bitline_inner_uv bitline_mv step_na
.endc
.end
