v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PUF row buffer} 40 -560 0 0 0.5 0.5 {}
T {input stage} 140 -520 0 0 0.3 0.3 {layer=8}
T {output stage} 340 -520 0 0 0.3 0.3 {layer=8}
T {Every finger has a diffusion of its own in the layout,
so AD, AS, PD and PS count both ends of each finger.} 40 -100 0 0 0.25 0.25 {}
N 40 -460 220 -460 {lab=VDD}
N 220 -460 420 -460 {lab=VDD}
N 220 -460 220 -430 {lab=VDD}
N 420 -460 420 -430 {lab=VDD}
N 220 -400 250 -400 {lab=VDD}
N 420 -400 450 -400 {lab=VDD}
N 100 -300 160 -300 {lab=IN}
N 160 -400 180 -400 {lab=IN}
N 160 -400 160 -300 {lab=IN}
N 160 -300 160 -200 {lab=IN}
N 160 -200 180 -200 {lab=IN}
N 220 -370 220 -300 {lab=inb}
N 220 -300 220 -230 {lab=inb}
N 220 -300 360 -300 {lab=inb}
N 360 -400 380 -400 {lab=inb}
N 360 -400 360 -300 {lab=inb}
N 360 -300 360 -200 {lab=inb}
N 360 -200 380 -200 {lab=inb}
N 420 -370 420 -300 {lab=OUT}
N 420 -300 420 -230 {lab=OUT}
N 420 -300 520 -300 {lab=OUT}
N 220 -200 250 -200 {lab=VSS}
N 420 -200 450 -200 {lab=VSS}
N 220 -170 220 -140 {lab=VSS}
N 420 -170 420 -140 {lab=VSS}
N 40 -140 220 -140 {lab=VSS}
N 220 -140 420 -140 {lab=VSS}
C {devices/iopin.sym} 40 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 -300 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 520 -300 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2
W=4.8
L=0.15
nf=4
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
W=2.2
L=0.15
nf=4
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4
W=14.4
L=0.15
nf=12
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M3
W=5.5
L=0.15
nf=10
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -400 2 0 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 450 -400 2 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 250 -200 2 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 450 -200 2 0 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 300 -300 3 0 {name=p9 lab=inb}
