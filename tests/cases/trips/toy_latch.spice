* Toy puf_tile for the trip tests' latch decision: the read tests' toy with latch nodes that follow
* its comparators, x low and y high for a 1, and a planted current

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


* latch nodes of every amplifier, through resistors so that the benches' .ic can hold them; the dummies'
* are idle
rx0 xsa0_x VSS 1k
ry0 xsa0_y VSS 1k
rx9 xsa9_x VSS 1k
ry9 xsa9_y VSS 1k
bx1 dx1 VSS v = v(VDD, VSS) - v(R0, VSS)
rx1 dx1 xsa1_x 1k
by1 dy1 VSS v = v(R0, VSS)
ry1 dy1 xsa1_y 1k
bx2 dx2 VSS v = v(VDD, VSS) - v(R1, VSS)
rx2 dx2 xsa2_x 1k
by2 dy2 VSS v = v(R1, VSS)
ry2 dy2 xsa2_y 1k
bx3 dx3 VSS v = v(VDD, VSS) - v(R2, VSS)
rx3 dx3 xsa3_x 1k
by3 dy3 VSS v = v(R2, VSS)
ry3 dy3 xsa3_y 1k
bx4 dx4 VSS v = v(VDD, VSS) - v(R3, VSS)
rx4 dx4 xsa4_x 1k
by4 dy4 VSS v = v(R3, VSS)
ry4 dy4 xsa4_y 1k
bx5 dx5 VSS v = v(VDD, VSS) - v(R4, VSS)
rx5 dx5 xsa5_x 1k
by5 dy5 VSS v = v(R4, VSS)
ry5 dy5 xsa5_y 1k
bx6 dx6 VSS v = v(VDD, VSS) - v(R5, VSS)
rx6 dx6 xsa6_x 1k
by6 dy6 VSS v = v(R5, VSS)
ry6 dy6 xsa6_y 1k
bx7 dx7 VSS v = v(VDD, VSS) - v(R6, VSS)
rx7 dx7 xsa7_x 1k
by7 dy7 VSS v = v(R6, VSS)
ry7 dy7 xsa7_y 1k
bx8 dx8 VSS v = v(VDD, VSS) - v(R7, VSS)
rx8 dx8 xsa8_x 1k
by8 dy8 VSS v = v(R7, VSS)
ry8 dy8 xsa8_y 1k

* planted: 100 nA more into bl2
iplant 0 bl2 dc 100n
.ends puf_tile
