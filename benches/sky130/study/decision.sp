PUF amplifier decision time against its input difference

* supply and one read: challenge edge at 1 ns, sense at 7 ns
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 1.5n 50p 50p 8.5n 40n)
vsa saen 0 pulse({vdd} 0 7n 50p 50p 5n 40n)
vrow row 0 pulse(0 {vdd} 1n 50p 50p 10n 40n)

* two columns, rows 0 to 7 on
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* twice the wanted difference into the right bitline, as half of it goes to the right dummy
idiff vdd bl1 {2*di}

* ammeters into the amplifier's inputs
vinl bl0 inl 0
vinr bl1 inr 0

* the amplifier and a dummy on either side
xsa vdd 0 inl inr eq saen out outb puf_sa
xleft vdd 0 farl bl0 eq saen outl outbl puf_sa
xright vdd 0 bl1 farr eq saen outr outbr puf_sa

.control
set num_threads=1
option method=gear
tran 5p 12n

* input difference before the sense edge, and the time from that edge to the first output within 10 % of ground
meas tran supply find v(vdd) at=1n
meas tran il find i(vinl) at=6.95n
meas tran ir find i(vinr) at=6.95n
let input_na = 1e9 * (ir - il)
let low = (v(out) lt v(outb)) * v(out) + (v(out) ge v(outb)) * v(outb)
let half = supply/2
let tenth = supply/10
meas tran tsense when v(saen)=$&half fall=1
meas tran tout when low=$&tenth fall=1 from=7n
let decision_ps = 1e12 * (tout - tsense)
meas tran outf find v(out) at=11.9n
set wr_singlescale
set wr_vecnames
wrdata decision_wave.txt v(saen) v(out) v(outb)
let one = 1 * (outf gt half)
print decision_ps input_na one
.endc
.end
