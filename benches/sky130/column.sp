PUF column bitline current against supply

* supplies: the point's and the nominal
vdd vdd 0 {vdd}
vnom vddn 0 {vnom}

* two columns with rows 0 to 7 on; the loop ground is tied to VSS here, the tile's PEN footer adds at most 10 mV
xcol vdd 0 0 bl vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 puf_column
xref vddn 0 0 bln vddn vddn vddn vddn vddn vddn vddn vddn 0 0 0 0 0 0 0 0 puf_column

* ammeters into the loads
vmeas bl blm 0
vmeasn bln blmn 0

* linear NMOS loads, one for each of the two amplifier inputs that share a bitline
xload1 blm vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
xload2 blm vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
xloadn1 blmn vddn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
xloadn2 blmn vddn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.6

.control
set num_threads=1
op
let i_point_ua = 1e6 * i(vmeas)
let i_nom_ua = 1e6 * i(vmeasn)
let current_change_pct = 100 * abs(i_point_ua - i_nom_ua) / i_nom_ua
let v_bl_mv = 1000 * v(bl)
let v_bl_nom_mv = 1000 * v(bln)
print current_change_pct i_point_ua i_nom_ua v_bl_mv v_bl_nom_mv
.endc
.end
