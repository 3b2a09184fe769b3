PUF amplifier between two columns, 2 and then 8 rows active

* supply and read timing: challenge edge at 1 ns and 13 ns, sense 6 ns later
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 1.5n 50p 50p 8.5n 12n)
vsa saen 0 pulse({vdd} 0 7n 50p 50p 3n 12n)
vboth rowa 0 pulse(0 {vdd} 1n 50p 50p 8n 12n)
veight rowb 0 pwl(0 0 13n 0 13.05n {vdd} 21.05n {vdd} 21.1n 0)

* two columns, rows 0 and 1 in both reads, rows 2 to 7 in the second
xcol0 vdd 0 0 bl0 rowa rowa rowb rowb rowb rowb rowb rowb 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 rowa rowa rowb rowb rowb rowb rowb rowb 0 0 0 0 0 0 0 0 puf_column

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
tran 10p 24n

* input currents just before each sense edge, and the decision at the end of it
meas tran il2 find i(vinl) at=6.95n
meas tran ir2 find i(vinr) at=6.95n
meas tran out2 find v(out) at=9.9n
meas tran il8 find i(vinl) at=18.95n
meas tran ir8 find i(vinr) at=18.95n
meas tran out8 find v(out) at=21.9n
meas tran outb2 find v(outb) at=9.9n
meas tran outb8 find v(outb) at=21.9n
meas tran supply find v(vdd) at=1n

let right2 = ir2 gt il2
let right8 = ir8 gt il8
let one2 = out2 gt (supply/2)
let one8 = out8 gt (supply/2)
let correct2_pct = 100 * (right2 eq one2)
let correct8_pct = 100 * (right8 eq one8)
let input2_na = 1e9 * (ir2 - il2)
let input8_na = 1e9 * (ir8 - il8)
let rails2 = abs(out2 - outb2) / supply
let rails8 = abs(out8 - outb8) / supply
print correct2_pct correct8_pct input2_na input8_na rails2 rails8
.endc
.end
