v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PUF column, 16 cells} -200 -400 0 0 0.5 0.5 {}
N -200 -300 -140 -300 {lab=VDD}
N -200 -260 -140 -260 {lab=VSS}
N -200 -220 -140 -220 {lab=VLOOP}
N 160 -200 640 -200 {lab=BL}
N 640 -200 1120 -200 {lab=BL}
N 1120 -200 1600 -200 {lab=BL}
N 1600 -200 1660 -200 {lab=BL}
N 160 -200 160 0 {lab=BL}
N 640 -200 640 0 {lab=BL}
N 1120 -200 1120 0 {lab=BL}
N 1600 -200 1600 0 {lab=BL}
N -160 0 -100 0 {lab=ROW0}
N 100 0 160 0 {lab=BL}
N 160 0 160 320 {lab=BL}
N 0 -60 0 -100 {lab=VDD}
N -40 60 -40 100 {lab=VSS}
N 40 60 40 100 {lab=VLOOP}
N -160 320 -100 320 {lab=ROW1}
N 100 320 160 320 {lab=BL}
N 160 320 160 640 {lab=BL}
N 0 260 0 220 {lab=VDD}
N -40 380 -40 420 {lab=VSS}
N 40 380 40 420 {lab=VLOOP}
N -160 640 -100 640 {lab=ROW2}
N 100 640 160 640 {lab=BL}
N 160 640 160 960 {lab=BL}
N 0 580 0 540 {lab=VDD}
N -40 700 -40 740 {lab=VSS}
N 40 700 40 740 {lab=VLOOP}
N -160 960 -100 960 {lab=ROW3}
N 100 960 160 960 {lab=BL}
N 0 900 0 860 {lab=VDD}
N -40 1020 -40 1060 {lab=VSS}
N 40 1020 40 1060 {lab=VLOOP}
N 320 0 380 0 {lab=ROW4}
N 580 0 640 0 {lab=BL}
N 640 0 640 320 {lab=BL}
N 480 -60 480 -100 {lab=VDD}
N 440 60 440 100 {lab=VSS}
N 520 60 520 100 {lab=VLOOP}
N 320 320 380 320 {lab=ROW5}
N 580 320 640 320 {lab=BL}
N 640 320 640 640 {lab=BL}
N 480 260 480 220 {lab=VDD}
N 440 380 440 420 {lab=VSS}
N 520 380 520 420 {lab=VLOOP}
N 320 640 380 640 {lab=ROW6}
N 580 640 640 640 {lab=BL}
N 640 640 640 960 {lab=BL}
N 480 580 480 540 {lab=VDD}
N 440 700 440 740 {lab=VSS}
N 520 700 520 740 {lab=VLOOP}
N 320 960 380 960 {lab=ROW7}
N 580 960 640 960 {lab=BL}
N 480 900 480 860 {lab=VDD}
N 440 1020 440 1060 {lab=VSS}
N 520 1020 520 1060 {lab=VLOOP}
N 800 0 860 0 {lab=ROW8}
N 1060 0 1120 0 {lab=BL}
N 1120 0 1120 320 {lab=BL}
N 960 -60 960 -100 {lab=VDD}
N 920 60 920 100 {lab=VSS}
N 1000 60 1000 100 {lab=VLOOP}
N 800 320 860 320 {lab=ROW9}
N 1060 320 1120 320 {lab=BL}
N 1120 320 1120 640 {lab=BL}
N 960 260 960 220 {lab=VDD}
N 920 380 920 420 {lab=VSS}
N 1000 380 1000 420 {lab=VLOOP}
N 800 640 860 640 {lab=ROW10}
N 1060 640 1120 640 {lab=BL}
N 1120 640 1120 960 {lab=BL}
N 960 580 960 540 {lab=VDD}
N 920 700 920 740 {lab=VSS}
N 1000 700 1000 740 {lab=VLOOP}
N 800 960 860 960 {lab=ROW11}
N 1060 960 1120 960 {lab=BL}
N 960 900 960 860 {lab=VDD}
N 920 1020 920 1060 {lab=VSS}
N 1000 1020 1000 1060 {lab=VLOOP}
N 1280 0 1340 0 {lab=ROW12}
N 1540 0 1600 0 {lab=BL}
N 1600 0 1600 320 {lab=BL}
N 1440 -60 1440 -100 {lab=VDD}
N 1400 60 1400 100 {lab=VSS}
N 1480 60 1480 100 {lab=VLOOP}
N 1280 320 1340 320 {lab=ROW13}
N 1540 320 1600 320 {lab=BL}
N 1600 320 1600 640 {lab=BL}
N 1440 260 1440 220 {lab=VDD}
N 1400 380 1400 420 {lab=VSS}
N 1480 380 1480 420 {lab=VLOOP}
N 1280 640 1340 640 {lab=ROW14}
N 1540 640 1600 640 {lab=BL}
N 1600 640 1600 960 {lab=BL}
N 1440 580 1440 540 {lab=VDD}
N 1400 700 1400 740 {lab=VSS}
N 1480 700 1480 740 {lab=VLOOP}
N 1280 960 1340 960 {lab=ROW15}
N 1540 960 1600 960 {lab=BL}
N 1440 900 1440 860 {lab=VDD}
N 1400 1020 1400 1060 {lab=VSS}
N 1480 1020 1480 1060 {lab=VLOOP}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -220 0 1 {name=p3 lab=VLOOP}
C {devices/iopin.sym} 1660 -200 0 0 {name=p4 lab=BL}
C {devices/lab_pin.sym} -140 -300 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -140 -260 2 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -140 -220 2 0 {name=l3 lab=VLOOP}
C {devices/ipin.sym} -160 0 0 0 {name=p5 lab=ROW0}
C {devices/ipin.sym} -160 320 0 0 {name=p6 lab=ROW1}
C {devices/ipin.sym} -160 640 0 0 {name=p7 lab=ROW2}
C {devices/ipin.sym} -160 960 0 0 {name=p8 lab=ROW3}
C {devices/ipin.sym} 320 0 0 0 {name=p9 lab=ROW4}
C {devices/ipin.sym} 320 320 0 0 {name=p10 lab=ROW5}
C {devices/ipin.sym} 320 640 0 0 {name=p11 lab=ROW6}
C {devices/ipin.sym} 320 960 0 0 {name=p12 lab=ROW7}
C {devices/ipin.sym} 800 0 0 0 {name=p13 lab=ROW8}
C {devices/ipin.sym} 800 320 0 0 {name=p14 lab=ROW9}
C {devices/ipin.sym} 800 640 0 0 {name=p15 lab=ROW10}
C {devices/ipin.sym} 800 960 0 0 {name=p16 lab=ROW11}
C {devices/ipin.sym} 1280 0 0 0 {name=p17 lab=ROW12}
C {devices/ipin.sym} 1280 320 0 0 {name=p18 lab=ROW13}
C {devices/ipin.sym} 1280 640 0 0 {name=p19 lab=ROW14}
C {devices/ipin.sym} 1280 960 0 0 {name=p20 lab=ROW15}
C {puf_cell.sym} 0 0 0 0 {name=X0}
C {devices/lab_pin.sym} 0 -100 1 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} -40 100 3 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 40 100 3 1 {name=l6 lab=VLOOP}
C {puf_cell.sym} 0 320 0 0 {name=X1}
C {devices/lab_pin.sym} 0 220 1 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -40 420 3 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 40 420 3 1 {name=l9 lab=VLOOP}
C {puf_cell.sym} 0 640 0 0 {name=X2}
C {devices/lab_pin.sym} 0 540 1 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -40 740 3 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 40 740 3 1 {name=l12 lab=VLOOP}
C {puf_cell.sym} 0 960 0 0 {name=X3}
C {devices/lab_pin.sym} 0 860 1 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -40 1060 3 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 40 1060 3 1 {name=l15 lab=VLOOP}
C {puf_cell.sym} 480 0 0 0 {name=X4}
C {devices/lab_pin.sym} 480 -100 1 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 440 100 3 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 520 100 3 1 {name=l18 lab=VLOOP}
C {puf_cell.sym} 480 320 0 0 {name=X5}
C {devices/lab_pin.sym} 480 220 1 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 440 420 3 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 520 420 3 1 {name=l21 lab=VLOOP}
C {puf_cell.sym} 480 640 0 0 {name=X6}
C {devices/lab_pin.sym} 480 540 1 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 440 740 3 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 740 3 1 {name=l24 lab=VLOOP}
C {puf_cell.sym} 480 960 0 0 {name=X7}
C {devices/lab_pin.sym} 480 860 1 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 440 1060 3 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 520 1060 3 1 {name=l27 lab=VLOOP}
C {puf_cell.sym} 960 0 0 0 {name=X8}
C {devices/lab_pin.sym} 960 -100 1 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 920 100 3 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1000 100 3 1 {name=l30 lab=VLOOP}
C {puf_cell.sym} 960 320 0 0 {name=X9}
C {devices/lab_pin.sym} 960 220 1 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 920 420 3 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 420 3 1 {name=l33 lab=VLOOP}
C {puf_cell.sym} 960 640 0 0 {name=X10}
C {devices/lab_pin.sym} 960 540 1 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 920 740 3 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1000 740 3 1 {name=l36 lab=VLOOP}
C {puf_cell.sym} 960 960 0 0 {name=X11}
C {devices/lab_pin.sym} 960 860 1 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 920 1060 3 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1000 1060 3 1 {name=l39 lab=VLOOP}
C {puf_cell.sym} 1440 0 0 0 {name=X12}
C {devices/lab_pin.sym} 1440 -100 1 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1400 100 3 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1480 100 3 1 {name=l42 lab=VLOOP}
C {puf_cell.sym} 1440 320 0 0 {name=X13}
C {devices/lab_pin.sym} 1440 220 1 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1400 420 3 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1480 420 3 1 {name=l45 lab=VLOOP}
C {puf_cell.sym} 1440 640 0 0 {name=X14}
C {devices/lab_pin.sym} 1440 540 1 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1400 740 3 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1480 740 3 1 {name=l48 lab=VLOOP}
C {puf_cell.sym} 1440 960 0 0 {name=X15}
C {devices/lab_pin.sym} 1440 860 1 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1400 1060 3 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1480 1060 3 1 {name=l51 lab=VLOOP}
