v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 340 80 340 {}
L 4 -80 -20 -80 340 {}
L 4 80 -20 80 340 {}
L 4 0 -40 0 -20 {}
L 4 -20 340 -20 360 {}
L 4 20 340 20 360 {}
L 4 80 0 100 0 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 -100 240 -80 240 {}
L 4 -100 260 -80 260 {}
L 4 -100 280 -80 280 {}
L 4 -100 300 -80 300 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -22.5 357.5 -17.5 362.5 {name=VSS dir=inout}
B 5 17.5 357.5 22.5 362.5 {name=VLOOP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=BL dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ROW0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ROW1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ROW2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ROW3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=ROW4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=ROW5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=ROW6 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=ROW7 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=ROW8 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=ROW9 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=ROW10 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=ROW11 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=ROW12 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=ROW13 dir=in}
B 5 -102.5 277.5 -97.5 282.5 {name=ROW14 dir=in}
B 5 -102.5 297.5 -97.5 302.5 {name=ROW15 dir=in}
T {VDD} 5 -17.5 0 0 0.2 0.2 {}
T {VSS} -25 320 0 0 0.2 0.2 {}
T {VLOOP} 15 320 0 0 0.2 0.2 {}
T {BL} 75 -5 0 1 0.2 0.2 {}
T {ROW0} -75 -5 0 0 0.2 0.2 {}
T {ROW1} -75 15 0 0 0.2 0.2 {}
T {ROW2} -75 35 0 0 0.2 0.2 {}
T {ROW3} -75 55 0 0 0.2 0.2 {}
T {ROW4} -75 75 0 0 0.2 0.2 {}
T {ROW5} -75 95 0 0 0.2 0.2 {}
T {ROW6} -75 115 0 0 0.2 0.2 {}
T {ROW7} -75 135 0 0 0.2 0.2 {}
T {ROW8} -75 155 0 0 0.2 0.2 {}
T {ROW9} -75 175 0 0 0.2 0.2 {}
T {ROW10} -75 195 0 0 0.2 0.2 {}
T {ROW11} -75 215 0 0 0.2 0.2 {}
T {ROW12} -75 235 0 0 0.2 0.2 {}
T {ROW13} -75 255 0 0 0.2 0.2 {}
T {ROW14} -75 275 0 0 0.2 0.2 {}
T {ROW15} -75 295 0 0 0.2 0.2 {}
T {@symname} 5 -37.5 0 0 0.2 0.2 {layer=13}
T {@name} 85 -37.5 0 0 0.2 0.2 {}
