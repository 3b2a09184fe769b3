v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PUF current cell} 40 -560 0 0 0.5 0.5 {}
T {PMOS mirror} 160 -520 0 0 0.3 0.3 {layer=8}
T {NMOS mirror} 160 -300 0 0 0.3 0.3 {layer=8}
T {row switch} 540 -300 0 0 0.3 0.3 {layer=8}
N 40 -460 220 -460 {lab=VDD}
N 220 -460 420 -460 {lab=VDD}
N 420 -460 720 -460 {lab=VDD}
N 220 -460 220 -430 {lab=VDD}
N 420 -460 420 -430 {lab=VDD}
N 720 -460 720 -430 {lab=VDD}
N 220 -400 250 -400 {lab=VDD}
N 420 -400 450 -400 {lab=VDD}
N 720 -400 750 -400 {lab=VDD}
N 160 -400 180 -400 {lab=pg}
N 360 -400 380 -400 {lab=pg}
N 360 -400 360 -340 {lab=pg}
N 360 -340 420 -340 {lab=pg}
N 420 -370 420 -340 {lab=pg}
N 420 -340 420 -300 {lab=pg}
N 420 -300 420 -230 {lab=pg}
N 660 -400 680 -400 {lab=pg}
N 220 -370 220 -260 {lab=ng}
N 220 -260 220 -230 {lab=ng}
N 160 -260 220 -260 {lab=ng}
N 220 -260 360 -260 {lab=ng}
N 160 -260 160 -200 {lab=ng}
N 160 -200 180 -200 {lab=ng}
N 360 -260 360 -200 {lab=ng}
N 360 -200 380 -200 {lab=ng}
N 720 -370 720 -300 {lab=od}
N 720 -300 720 -230 {lab=od}
N 640 -200 680 -200 {lab=ROW}
N 720 -170 720 -130 {lab=BL}
N 720 -130 780 -130 {lab=BL}
N 220 -200 250 -200 {lab=VSS}
N 420 -200 450 -200 {lab=VSS}
N 720 -200 790 -200 {lab=VSS}
N 40 -60 100 -60 {lab=VSS}
N 40 -130 220 -130 {lab=VLOOP}
N 220 -130 420 -130 {lab=VLOOP}
N 220 -170 220 -130 {lab=VLOOP}
N 420 -170 420 -130 {lab=VLOOP}
C {devices/iopin.sym} 40 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -60 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -130 0 1 {name=p3 lab=VLOOP}
C {devices/ipin.sym} 640 -200 0 0 {name=p4 lab=ROW}
C {devices/iopin.sym} 780 -130 0 0 {name=p5 lab=BL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M3
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M5
W=0.84
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 2 1 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -400 2 0 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 450 -400 2 0 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 750 -400 2 0 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 160 -400 0 0 {name=p9 lab=pg}
C {devices/lab_pin.sym} 660 -400 0 0 {name=p10 lab=pg}
C {devices/lab_pin.sym} 420 -300 2 0 {name=p11 lab=pg}
C {devices/lab_pin.sym} 160 -260 0 0 {name=p12 lab=ng}
C {devices/lab_pin.sym} 720 -300 2 0 {name=p13 lab=od}
C {devices/lab_pin.sym} 250 -200 2 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 450 -200 2 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 790 -200 2 0 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 100 -60 2 0 {name=p17 lab=VSS}
