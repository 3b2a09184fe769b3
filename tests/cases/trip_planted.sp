PUF amplifier trip point with a known extra load on its right input, for the hand check of the trip bench

* supply and one read: challenge edge at 1 ns, sense at 7 ns
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 1.5n 50p 50p 8.5n 40n)
vsa saen 0 pulse({vdd} 0 7n 50p 50p 5n 40n)
vrow row 0 pulse(0 {vdd} 1n 50p 50p 10n 40n)

* two columns, rows 0 to 7 on
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* stepped current into the right bitline
.param step=0
istep vdd bl1 {step}

* ammeters into the amplifier's inputs
vleft bl0 inl 0
vright bl1 inr 0

* an extra load of 0.42/15 on the right input, inside the ammeter: one twentieth of the input load's W/L
xextra inr vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=15

* the amplifier and a dummy on either side
xsa vdd 0 inl inr eq saen out outb puf_sa
xleft vdd 0 farl bl0 eq saen outl outbl puf_sa
xright vdd 0 bl1 farr eq saen outr outbr puf_sa

.control
set num_threads=1
option method=gear

* the columns' own difference first, then the step at which the decision flips
tran 10p 7n
meas tran il find i(vleft) at=6.95n
meas tran ir find i(vright) at=6.95n
let columns = 1e9 * (ir - il)
set columns = "$&columns"
destroy all
let low = -12u
let high = 12u
let k = 0
while k < 15
  let middle = (low + high)/2
  alterparam step = $&middle
  reset
  tran 10p 11n
  meas tran supply find v(vdd) at=1n
  meas tran decided find v(out) at=10.9n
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
tran 10p 7n
meas tran il find i(vleft) at=6.95n
meas tran ir find i(vright) at=6.95n
let offset_na = 1e9 * (ir - il)
let left_na = 1e9 * il
let columns_na = $columns
let bound = abs(middle) lt 11.9u
print offset_na left_na columns_na bound
.endc
.end
