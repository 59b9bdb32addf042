.subckt cell VDD VSS A G
X0 A G VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.29 as=two ps=20.29 w=20 l=0.5
.ends cell
