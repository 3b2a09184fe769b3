PUF cell Monte Carlo over supply and temperature

* supply and row enable, changed together by the control block
vdd vdd 0 {vdd}
vrow row 0 {vdd}

* 16 cells, each with its own mismatch, bitline held at 100 mV through its own ammeter
x0 vdd 0 0 row bl0 puf_cell
vb0 bl0 0 0.1
x1 vdd 0 0 row bl1 puf_cell
vb1 bl1 0 0.1
x2 vdd 0 0 row bl2 puf_cell
vb2 bl2 0 0.1
x3 vdd 0 0 row bl3 puf_cell
vb3 bl3 0 0.1
x4 vdd 0 0 row bl4 puf_cell
vb4 bl4 0 0.1
x5 vdd 0 0 row bl5 puf_cell
vb5 bl5 0 0.1
x6 vdd 0 0 row bl6 puf_cell
vb6 bl6 0 0.1
x7 vdd 0 0 row bl7 puf_cell
vb7 bl7 0 0.1
x8 vdd 0 0 row bl8 puf_cell
vb8 bl8 0 0.1
x9 vdd 0 0 row bl9 puf_cell
vb9 bl9 0 0.1
x10 vdd 0 0 row bl10 puf_cell
vb10 bl10 0 0.1
x11 vdd 0 0 row bl11 puf_cell
vb11 bl11 0 0.1
x12 vdd 0 0 row bl12 puf_cell
vb12 bl12 0 0.1
x13 vdd 0 0 row bl13 puf_cell
vb13 bl13 0 0.1
x14 vdd 0 0 row bl14 puf_cell
vb14 bl14 0 0.1
x15 vdd 0 0 row bl15 puf_cell
vb15 bl15 0 0.1

.control
set num_threads=1

* supply range at the corner's own temperature
alter vdd dc=1.62
alter vrow dc=1.62
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > supply_low.txt
alter vdd dc=1.8
alter vrow dc=1.8
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > supply_nom.txt
let i_mean_ua = 1e6 * (i(vb0)+i(vb1)+i(vb2)+i(vb3)+i(vb4)+i(vb5)+i(vb6)+i(vb7)+i(vb8)+i(vb9)+i(vb10)+i(vb11)+i(vb12)+i(vb13)+i(vb14)+i(vb15)) / 16
print i_mean_ua
alter vdd dc=1.98
alter vrow dc=1.98
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > supply_high.txt

* nominal point, 1.8 V and 27 C
alter vdd dc=1.8
alter vrow dc=1.8
option temp=27
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_nom.txt

* box corner 1.62 V, -40 C
alter vdd dc=1.62
alter vrow dc=1.62
option temp=-40
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_lv_cold.txt

* box corner 1.62 V, 125 C
alter vdd dc=1.62
alter vrow dc=1.62
option temp=125
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_lv_hot.txt

* box corner 1.98 V, -40 C
alter vdd dc=1.98
alter vrow dc=1.98
option temp=-40
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_hv_cold.txt

* box corner 1.98 V, 125 C
alter vdd dc=1.98
alter vrow dc=1.98
option temp=125
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_hv_hot.txt

* nominal point again; it must repeat the first, which shows the mismatch kept
alter vdd dc=1.8
alter vrow dc=1.8
option temp=27
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > box_nom_again.txt

* row disabled at 1.62 V, 125 C
alter vdd dc=1.62
alter vrow dc=0
option temp=125
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > leak_lv_hot.txt

* row disabled at 1.98 V, 125 C
alter vdd dc=1.98
alter vrow dc=0
option temp=125
op
print i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) > leak_hv_hot.txt
let i_leak_pa = 1e12 * i(vb0)
print i_leak_pa
.endc
.end
