PUF amplifier trip point with its neighbour on the shared bitline forced either way

* supply and one read: challenge edge at 1 ns, sense at 7 ns
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 1.5n 50p 50p 8.5n 40n)
vsa saen 0 pulse({vdd} 0 7n 50p 50p 5n 40n)
vrow row 0 pulse(0 {vdd} 1n 50p 50p 10n 40n)

* three columns, rows 0 to 7 on
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol2 vdd 0 0 bl2 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* the neighbour is forced from its outer bitline; the amplifier under test is stepped on its own
.param push=0 step=0
ipush vdd bl0 {push}
istep vdd bl2 {step}

* ammeters into the inputs of the amplifier under test
vleft bl1 l2 0
vright bl2 r2 0

* dummy, neighbour, amplifier under test, dummy
xd0 vdd 0 far0 bl0 eq saen o0 ob0 puf_sa
xa1 vdd 0 bl0 bl1 eq saen out1 outb1 puf_sa
xa2 vdd 0 l2 r2 eq saen out2 outb2 puf_sa
xd3 vdd 0 bl2 far3 eq saen o3 ob3 puf_sa

.control
set num_threads=1
option method=gear

* bisect the step for each forced state of the neighbour
set forces = ( 2u -2u )
set index = 0
foreach force $forces
  let index = $index + 1
  set index = "$&index"
  alterparam push = $force
  let low = -1u
  let high = 1u
  let k = 0
  while k < 12
    let middle = (low + high)/2
    alterparam step = $&middle
    reset
    tran 10p 11n
    meas tran supply find v(vdd) at=1n
    meas tran decided find v(out2) at=10.9n
    if decided > supply/2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let k = k + 1
  end
  let middle = (low + high)/2
  alterparam step = $&middle
  reset
  tran 10p 11n
  meas tran supply find v(vdd) at=1n
  meas tran il find i(vleft) at=6.95n
  meas tran ir find i(vright) at=6.95n
  meas tran neighbour find v(out1) at=10.9n
  let trip = 1e9 * (ir - il)
  let bit = neighbour gt supply/2
  set trip$index = "$&trip"
  set bit$index = "$&bit"
  destroy all
end
let trip_pushed_left_na = $trip1
let trip_pushed_right_na = $trip2
let kick_shift_na = abs($trip1 - $trip2)
let neighbour_bits = 10 * $bit1 + $bit2
print kick_shift_na trip_pushed_left_na trip_pushed_right_na neighbour_bits
.endc
.end
