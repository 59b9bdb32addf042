* three fingers, one swapped, a second gate, a wide group and passives
.subckt cell VDD VSS A B G H
X0 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X1 VDD G A VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=10 as=2.9 ps=20.29 w=20 l=0.5
X2 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=4.35 ps=30.29 w=20 l=0.5
X3 A H VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X4 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=58 pd=402 as=58 ps=402 w=400 l=2
X5 VSS G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=58 pd=402 as=58 ps=402 w=400 l=2
X6 B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=58 pd=402 as=58 ps=402 w=400 l=2
X7 A B sky130_fd_pr__cap_mim_m3_1 w=11.31 l=11.31
X8 B VSS VSS sky130_fd_pr__res_high_po_0p69 l=8.21
C0 A B 1.5e-15
.ends cell
