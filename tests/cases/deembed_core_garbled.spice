.subckt core A T
X3 A T sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C2 A T twelve
.ends core
