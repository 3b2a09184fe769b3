v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PUF sense amplifier} 40 -1160 0 0 0.5 0.5 {}
T {The layout adds shorted dummies at the ends of its matched rows; LVS drops them.} 40 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 40 -1060 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -1020 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 40 -980 0 1 {name=p3 lab=INL}
C {devices/iopin.sym} 40 -940 0 1 {name=p4 lab=INR}
C {devices/ipin.sym} 40 -900 0 1 {name=p5 lab=EQ}
C {devices/ipin.sym} 40 -860 0 1 {name=p6 lab=SAEN}
C {devices/opin.sym} 200 -1060 0 0 {name=p7 lab=OUT}
C {devices/opin.sym} 200 -1020 0 0 {name=p8 lab=OUTB}
T {bitline loads} 360 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 420 -980 0 0 {name=M1
W=0.84
L=1.5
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
C {devices/lab_pin.sym} 440 -1010 2 0 {name=p9 lab=INL}
C {devices/lab_pin.sym} 400 -980 0 0 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 440 -950 2 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 440 -980 2 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 -860 0 0 {name=M2
W=0.84
L=1.5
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
C {devices/lab_pin.sym} 440 -890 2 0 {name=p13 lab=INR}
C {devices/lab_pin.sym} 400 -860 0 0 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 440 -830 2 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 440 -860 2 0 {name=p16 lab=VSS}
T {discharge} 620 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 -980 0 0 {name=M3
W=1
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
C {devices/lab_pin.sym} 700 -1010 2 0 {name=p17 lab=INL}
C {devices/lab_pin.sym} 660 -980 0 0 {name=p18 lab=EQ}
C {devices/lab_pin.sym} 700 -950 2 0 {name=p19 lab=VSS}
C {devices/lab_pin.sym} 700 -980 2 0 {name=p20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -860 0 0 {name=M4
W=1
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
C {devices/lab_pin.sym} 700 -890 2 0 {name=p21 lab=INR}
C {devices/lab_pin.sym} 660 -860 0 0 {name=p22 lab=EQ}
C {devices/lab_pin.sym} 700 -830 2 0 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 700 -860 2 0 {name=p24 lab=VSS}
T {preamplifier} 880 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 940 -980 0 0 {name=M5
W=1.26
L=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -1010 2 0 {name=p25 lab=VDD}
C {devices/lab_pin.sym} 920 -980 0 0 {name=p26 lab=VSS}
C {devices/lab_pin.sym} 960 -950 2 0 {name=p27 lab=t}
C {devices/lab_pin.sym} 960 -980 2 0 {name=p28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 -860 0 0 {name=M6
W=16
L=1
nf=2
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
C {devices/lab_pin.sym} 960 -890 2 0 {name=p29 lab=t}
C {devices/lab_pin.sym} 920 -860 0 0 {name=p30 lab=INL}
C {devices/lab_pin.sym} 960 -830 2 0 {name=p31 lab=p}
C {devices/lab_pin.sym} 960 -860 2 0 {name=p32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 -740 0 0 {name=M7
W=16
L=1
nf=2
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
C {devices/lab_pin.sym} 960 -770 2 0 {name=p33 lab=t}
C {devices/lab_pin.sym} 920 -740 0 0 {name=p34 lab=INR}
C {devices/lab_pin.sym} 960 -710 2 0 {name=p35 lab=q}
C {devices/lab_pin.sym} 960 -740 2 0 {name=p36 lab=VDD}
T {preamplifier loads} 1140 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -980 0 0 {name=M8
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -1010 2 0 {name=p37 lab=p}
C {devices/lab_pin.sym} 1180 -980 0 0 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 1220 -950 2 0 {name=p39 lab=pm}
C {devices/lab_pin.sym} 1220 -980 2 0 {name=p40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -860 0 0 {name=M9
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -890 2 0 {name=p41 lab=pm}
C {devices/lab_pin.sym} 1180 -860 0 0 {name=p42 lab=VDD}
C {devices/lab_pin.sym} 1220 -830 2 0 {name=p43 lab=VSS}
C {devices/lab_pin.sym} 1220 -860 2 0 {name=p44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -740 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -770 2 0 {name=p45 lab=q}
C {devices/lab_pin.sym} 1180 -740 0 0 {name=p46 lab=VDD}
C {devices/lab_pin.sym} 1220 -710 2 0 {name=p47 lab=qm}
C {devices/lab_pin.sym} 1220 -740 2 0 {name=p48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -620 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -650 2 0 {name=p49 lab=qm}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=p50 lab=VDD}
C {devices/lab_pin.sym} 1220 -590 2 0 {name=p51 lab=VSS}
C {devices/lab_pin.sym} 1220 -620 2 0 {name=p52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M12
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
C {devices/lab_pin.sym} 1220 -530 2 0 {name=p53 lab=p}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=p54 lab=EQ}
C {devices/lab_pin.sym} 1220 -470 2 0 {name=p55 lab=q}
C {devices/lab_pin.sym} 1220 -500 2 0 {name=p56 lab=VSS}
T {latch} 1400 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -980 0 0 {name=M13
W=2
L=0.35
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
C {devices/lab_pin.sym} 1480 -1010 2 0 {name=p57 lab=VDD}
C {devices/lab_pin.sym} 1440 -980 0 0 {name=p58 lab=SAEN}
C {devices/lab_pin.sym} 1480 -950 2 0 {name=p59 lab=s}
C {devices/lab_pin.sym} 1480 -980 2 0 {name=p60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -860 0 0 {name=M14
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1480 -890 2 0 {name=p61 lab=s}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=p62 lab=p}
C {devices/lab_pin.sym} 1480 -830 2 0 {name=p63 lab=a}
C {devices/lab_pin.sym} 1480 -860 2 0 {name=p64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -740 0 0 {name=M15
W=4
L=0.5
nf=2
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
C {devices/lab_pin.sym} 1480 -770 2 0 {name=p65 lab=s}
C {devices/lab_pin.sym} 1440 -740 0 0 {name=p66 lab=q}
C {devices/lab_pin.sym} 1480 -710 2 0 {name=p67 lab=b}
C {devices/lab_pin.sym} 1480 -740 2 0 {name=p68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -620 0 0 {name=M16
W=1
L=0.35
nf=2
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -650 2 0 {name=p69 lab=a}
C {devices/lab_pin.sym} 1440 -620 0 0 {name=p70 lab=y}
C {devices/lab_pin.sym} 1480 -590 2 0 {name=p71 lab=x}
C {devices/lab_pin.sym} 1480 -620 2 0 {name=p72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -500 0 0 {name=M17
W=1
L=0.35
nf=2
mult=1
ad="'W * 0.29'"
pd="'2*nf * (W/nf + 0.29)'"
as="'W * 0.29'"
ps="'2*nf * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -530 2 0 {name=p73 lab=b}
C {devices/lab_pin.sym} 1440 -500 0 0 {name=p74 lab=x}
C {devices/lab_pin.sym} 1480 -470 2 0 {name=p75 lab=y}
C {devices/lab_pin.sym} 1480 -500 2 0 {name=p76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -380 0 0 {name=M18
W=0.84
L=0.3
nf=2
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
C {devices/lab_pin.sym} 1480 -410 2 0 {name=p77 lab=x}
C {devices/lab_pin.sym} 1440 -380 0 0 {name=p78 lab=y}
C {devices/lab_pin.sym} 1480 -350 2 0 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 1480 -380 2 0 {name=p80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -260 0 0 {name=M19
W=0.84
L=0.3
nf=2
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
C {devices/lab_pin.sym} 1480 -290 2 0 {name=p81 lab=y}
C {devices/lab_pin.sym} 1440 -260 0 0 {name=p82 lab=x}
C {devices/lab_pin.sym} 1480 -230 2 0 {name=p83 lab=VSS}
C {devices/lab_pin.sym} 1480 -260 2 0 {name=p84 lab=VSS}
T {latch reset} 1660 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -980 0 0 {name=M20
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
C {devices/lab_pin.sym} 1740 -1010 2 0 {name=p85 lab=a}
C {devices/lab_pin.sym} 1700 -980 0 0 {name=p86 lab=SAEN}
C {devices/lab_pin.sym} 1740 -950 2 0 {name=p87 lab=VSS}
C {devices/lab_pin.sym} 1740 -980 2 0 {name=p88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -860 0 0 {name=M21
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
C {devices/lab_pin.sym} 1740 -890 2 0 {name=p89 lab=b}
C {devices/lab_pin.sym} 1700 -860 0 0 {name=p90 lab=SAEN}
C {devices/lab_pin.sym} 1740 -830 2 0 {name=p91 lab=VSS}
C {devices/lab_pin.sym} 1740 -860 2 0 {name=p92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -740 0 0 {name=M22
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
C {devices/lab_pin.sym} 1740 -770 2 0 {name=p93 lab=x}
C {devices/lab_pin.sym} 1700 -740 0 0 {name=p94 lab=SAEN}
C {devices/lab_pin.sym} 1740 -710 2 0 {name=p95 lab=VSS}
C {devices/lab_pin.sym} 1740 -740 2 0 {name=p96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -620 0 0 {name=M23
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
C {devices/lab_pin.sym} 1740 -650 2 0 {name=p97 lab=y}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=p98 lab=SAEN}
C {devices/lab_pin.sym} 1740 -590 2 0 {name=p99 lab=VSS}
C {devices/lab_pin.sym} 1740 -620 2 0 {name=p100 lab=VSS}
T {outputs} 1920 -1060 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -980 0 0 {name=M24
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -1010 2 0 {name=p101 lab=VDD}
C {devices/lab_pin.sym} 1960 -980 0 0 {name=p102 lab=x}
C {devices/lab_pin.sym} 2000 -950 2 0 {name=p103 lab=OUT}
C {devices/lab_pin.sym} 2000 -980 2 0 {name=p104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -860 0 0 {name=M25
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
C {devices/lab_pin.sym} 2000 -890 2 0 {name=p105 lab=OUT}
C {devices/lab_pin.sym} 1960 -860 0 0 {name=p106 lab=x}
C {devices/lab_pin.sym} 2000 -830 2 0 {name=p107 lab=VSS}
C {devices/lab_pin.sym} 2000 -860 2 0 {name=p108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -740 0 0 {name=M26
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -770 2 0 {name=p109 lab=VDD}
C {devices/lab_pin.sym} 1960 -740 0 0 {name=p110 lab=y}
C {devices/lab_pin.sym} 2000 -710 2 0 {name=p111 lab=OUTB}
C {devices/lab_pin.sym} 2000 -740 2 0 {name=p112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -620 0 0 {name=M27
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
C {devices/lab_pin.sym} 2000 -650 2 0 {name=p113 lab=OUTB}
C {devices/lab_pin.sym} 1960 -620 0 0 {name=p114 lab=y}
C {devices/lab_pin.sym} 2000 -590 2 0 {name=p115 lab=VSS}
C {devices/lab_pin.sym} 2000 -620 2 0 {name=p116 lab=VSS}
