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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 0 -60 0 -40 {}
L 4 -40 40 -40 60 {}
L 4 40 40 40 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VLOOP dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ROW dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=BL dir=inout}
T {VDD} 0 -37.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} -40 22.5 0 0 0.2 0.2 {hcenter=true}
T {VLOOP} 40 22.5 0 0 0.2 0.2 {hcenter=true}
T {ROW} -75 -7.5 0 0 0.2 0.2 {}
T {BL} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} 5 -57.5 0 0 0.2 0.2 {layer=13}
T {@name} 85 -57.5 0 0 0.2 0.2 {}
