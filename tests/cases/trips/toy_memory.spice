* Toy puf_tile for the trip tests: the read tests' toy with latch nodes, a planted
* current and a planted memory

.subckt puf_tile PEN C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 EQ SAEN R0 R1 R2 R3 R4 R5 R6 R7 VDD VSS

* gate bias
rtop VDD bias 100k
rbottom bias VSS 100k

* bitlines
xm0 bl0 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm1 bl1 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm2 bl2 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm3 bl3 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm4 bl4 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm5 bl5 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm6 bl6 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm7 bl7 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xm8 bl8 bias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
rl0 bl0 VSS 20k
rl1 bl1 VSS 20k
rl2 bl2 VSS 20k
rl3 bl3 VSS 20k
rl4 bl4 VSS 20k
rl5 bl5 VSS 20k
rl6 bl6 VSS 20k
rl7 bl7 VSS 20k
rl8 bl8 VSS 20k

* decisions
br0 R0 VSS v = v(VDD, VSS) * u(v(bl1) - v(bl0))
br1 R1 VSS v = v(VDD, VSS) * u(v(bl2) - v(bl1))
br2 R2 VSS v = v(VDD, VSS) * u(v(bl3) - v(bl2))
br3 R3 VSS v = v(VDD, VSS) * u(v(bl4) - v(bl3))
br4 R4 VSS v = v(VDD, VSS) * u(v(bl5) - v(bl4))
br5 R5 VSS v = v(VDD, VSS) * u(v(bl6) - v(bl5))
br6 R6 VSS v = v(VDD, VSS) * u(v(bl7) - v(bl6))
br7 R7 VSS v = v(VDD, VSS) * u(v(bl8) - v(bl7))

* latch inputs
* Every latch input has a resistor to VSS, because a noise source into a node without
* a DC path makes the operating point singular.
rp0 xsa0_p VSS 10k
rq0 xsa0_q VSS 10k
rp1 xsa1_p VSS 10k
rq1 xsa1_q VSS 10k
rp2 xsa2_p VSS 10k
rq2 xsa2_q VSS 10k
rp3 xsa3_p VSS 10k
rq3 xsa3_q VSS 10k
rp4 xsa4_p VSS 10k
rq4 xsa4_q VSS 10k
rp5 xsa5_p VSS 10k
rq5 xsa5_q VSS 10k
rp6 xsa6_p VSS 10k
rq6 xsa6_q VSS 10k
rp7 xsa7_p VSS 10k
rq7 xsa7_q VSS 10k
rp8 xsa8_p VSS 10k
rq8 xsa8_q VSS 10k
rp9 xsa9_p VSS 10k
rq9 xsa9_q VSS 10k


* latch nodes, held by the benches' .ic and kept for the whole read
cx0 xsa0_x VSS 1p
rx0 xsa0_x VSS 1g
cy0 xsa0_y VSS 1p
ry0 xsa0_y VSS 1g
cx1 xsa1_x VSS 1p
rx1 xsa1_x VSS 1g
cy1 xsa1_y VSS 1p
ry1 xsa1_y VSS 1g
cx2 xsa2_x VSS 1p
rx2 xsa2_x VSS 1g
cy2 xsa2_y VSS 1p
ry2 xsa2_y VSS 1g
cx3 xsa3_x VSS 1p
rx3 xsa3_x VSS 1g
cy3 xsa3_y VSS 1p
ry3 xsa3_y VSS 1g
cx4 xsa4_x VSS 1p
rx4 xsa4_x VSS 1g
cy4 xsa4_y VSS 1p
ry4 xsa4_y VSS 1g
cx5 xsa5_x VSS 1p
rx5 xsa5_x VSS 1g
cy5 xsa5_y VSS 1p
ry5 xsa5_y VSS 1g
cx6 xsa6_x VSS 1p
rx6 xsa6_x VSS 1g
cy6 xsa6_y VSS 1p
ry6 xsa6_y VSS 1g
cx7 xsa7_x VSS 1p
rx7 xsa7_x VSS 1g
cy7 xsa7_y VSS 1p
ry7 xsa7_y VSS 1g
cx8 xsa8_x VSS 1p
rx8 xsa8_x VSS 1g
cy8 xsa8_y VSS 1p
ry8 xsa8_y VSS 1g
cx9 xsa9_x VSS 1p
rx9 xsa9_x VSS 1g
cy9 xsa9_y VSS 1p
ry9 xsa9_y VSS 1g

* planted: 100 nA more into bl2, and 50 nA into bl4 for each volt that xsa4's x held before the read
iplant 0 bl2 dc 100n
gmemory 0 bl4 xsa4_x VSS 50n
.ends puf_tile
