PUF amplifier read after a read that left it in the opposite state

* supply; two reads of one challenge, the second after the equalization time teq
.param teq=1n force=10u
.param second={10n + teq}
.csparam teq_c={teq}
.csparam second_c={second}
.csparam force_c={force}
vdd vdd 0 {vdd}
veq eq 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 10n 0 10.05n {vdd} {second+0.5n} {vdd} {second+0.55n} 0)
vsa saen 0 pwl(0 {vdd} 7n {vdd} 7.05n 0 10n 0 10.05n {vdd} {second+6n} {vdd} {second+6.05n} 0)
vrow row 0 pwl(0 0 1n 0 1.05n {vdd} 9n {vdd} 9.05n 0 {second} 0 {second+0.05n} {vdd})

* two columns, rows 0 to 7 on in both reads
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* a force on one bitline during the first read only
.param forceleft=0 forceright=0
ileft vdd bl0 pwl(0 0 0.5n 0 0.55n {forceleft} 9n {forceleft} 9.05n 0)
iright vdd bl1 pwl(0 0 0.5n 0 0.55n {forceright} 9n {forceright} 9.05n 0)

* the amplifier and a dummy on either side
xsa vdd 0 bl0 bl1 eq saen out outb puf_sa
xleft vdd 0 farl bl0 eq saen outl outbl puf_sa
xright vdd 0 bl1 farr eq saen outr outbr puf_sa

.control
set num_threads=1
option method=gear
let stop = second_c + 9n
let at = second_c + 8.9n

* both reads unforced: the first from the idle state, the second as the reference
tran 10p $&stop
meas tran supply find v(vdd) at=1n
meas tran first find v(out) at=9.9n
meas tran reference find v(out) at=$&at
let half = supply/2
let firstbit = first gt half
let referencebit = reference gt half
set referencebit = "$&referencebit"
let history_pct = 100 * (firstbit ne referencebit)
set history = "$&history_pct"
destroy all

* force the first read to the opposite of the reference, then read again after teq
if $referencebit = 1
  alterparam forceleft = $&force_c
else
  alterparam forceright = $&force_c
end
reset
tran 10p $&stop
meas tran supply find v(vdd) at=1n
meas tran forced find v(out) at=9.9n
meas tran after find v(out) at=$&at
let half = supply/2
let forcedbit = forced gt half
let afterbit = after gt half
let opposite_pct = 100 * (forcedbit ne $referencebit)
let differs_pct = 100 * (afterbit ne $referencebit)
let history_pct = $history
let margin_mv = 1000 * abs(after - half)
print differs_pct opposite_pct history_pct margin_mv
.endc
.end
