PUF amplifier read 64 times with noise at the bitlines and the latch inputs, at a set input difference

* supply; a read every 10 ns, challenge edge at 4 ns, sense edge on each multiple of 10 ns
.param reads=64 inbitline=70n inlatch=16n di=0
.csparam reads_c={reads}
vdd vdd 0 {vdd}
veq eq 0 pulse({vdd} 0 4.5n 50p 50p 7.5n 10n)
vsa saen 0 pulse({vdd} 0 10n 50p 50p 2.5n 10n)
vrow row 0 pulse(0 {vdd} 4n 50p 50p 7n 10n)

* two columns, rows 0 to 7 on
xcol0 vdd 0 0 bl0 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column
xcol1 vdd 0 0 bl1 row row row row row row row row 0 0 0 0 0 0 0 0 puf_column

* twice the wanted difference into the right bitline, as half of it goes to the right dummy
idiff vdd bl1 {2*di}

* noise held for one read: a new value on every sense edge
inl vdd bl0 dc 0 trnoise({inbitline} 10n 0 0)
inr vdd bl1 dc 0 trnoise({inbitline} 10n 0 0)
inp vdd xsa.p dc 0 trnoise({inlatch} 10n 0 0)
inq vdd xsa.q dc 0 trnoise({inlatch} 10n 0 0)

* the amplifier and a dummy on either side
xsa vdd 0 bl0 bl1 eq saen out outb puf_sa
xleft vdd 0 farl bl0 eq saen outl outbl puf_sa
xright vdd 0 bl1 farr eq saen outr outbr puf_sa

.control
set num_threads=1
option method=gear
let stop = 10n * reads_c + 3n
tran 20p $&stop
meas tran supply find v(vdd) at=1n
let half = supply/2
let ones = 0
let k = 1
while k le reads_c
  let at = 10n * k + 2.3n
  meas tran bit find v(out) at=$&at
  let ones = ones + (bit gt half)
  let k = k + 1
end
let flip_pairs_pct = 100 * ones * (reads_c - ones) / (reads_c * (reads_c - 1) / 2)
let ones_pct = 100 * ones / reads_c
print flip_pairs_pct ones_pct
.endc
.end
