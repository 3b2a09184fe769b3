* puf_cell candidate, the first drawn form with M1 0.84/1, schematic level, devices named as Magic extracts them
.subckt puf_cell VDD VSS VLOOP ROW BL
X0 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
X1 pg ng VLOOP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
X2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
X3 od pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
X4 BL ROW od VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
X5 ng ng VLOOP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
.ends
