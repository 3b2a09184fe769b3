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
L 4 0 40 0 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {VDD} 0 -37.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22.5 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -7.5 0 0 0.2 0.2 {}
T {OUT} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} 5 -57.5 0 0 0.2 0.2 {layer=13}
T {@name} 85 -57.5 0 0 0.2 0.2 {}
