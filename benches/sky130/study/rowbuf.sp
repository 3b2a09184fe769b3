PUF row buffer driving one row line

* supply; the challenge bit rises at 1 ns and falls at 4 ns, in 50 ps
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)

xbuf vdd 0 in row puf_rowbuf

* gates of the nine row switches (M6 of puf_cell), drain and source grounded
xg0 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg1 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg2 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg3 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg4 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg5 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg6 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg7 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xg8 0 row 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* row line: 2.04 fF of extracted ROW wiring in each of the nine columns, rounded up to 20 fF for the route to the buffer
cwire row 0 20f

.control
set num_threads=1

* thresholds from the supply
op
let level_low = 0.1 * v(vdd)
let level_mid = 0.5 * v(vdd)
let level_high = 0.9 * v(vdd)
set low = "$&level_low"
set mid = "$&level_mid"
set high = "$&level_high"

* both edges of the row line
tran 1p 7n
meas tran rise_s trig v(row) val=$low rise=1 targ v(row) val=$high rise=1
meas tran fall_s trig v(row) val=$high fall=1 targ v(row) val=$low fall=1
meas tran delay_rise_s trig v(in) val=$mid rise=1 targ v(row) val=$mid rise=1
meas tran delay_fall_s trig v(in) val=$mid fall=1 targ v(row) val=$mid fall=1
let rise_ps = 1e12 * rise_s
let fall_ps = 1e12 * fall_s
let delay_s = delay_rise_s
if delay_fall_s > delay_rise_s
  let delay_s = delay_fall_s
end
let delay_ps = 1e12 * delay_s
let delay_rise_ps = 1e12 * delay_rise_s
let delay_fall_ps = 1e12 * delay_fall_s

* load on the challenge input, from the charge that the rising edge draws
meas tran in_charge integ i(vin) from=0.9n to=3.9n
let in_ff = 1e15 * abs(in_charge) / v(vdd)[0]
print rise_ps fall_ps delay_ps delay_rise_ps delay_fall_ps in_ff
.endc
.end
