* two units between A and B, one between A and T, a dummy and some wiring
.subckt core A B T VSS
X1 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 B A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 A T sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 A B 25f
C1 B A 1.5e-15
C2 A T 12.5f
C3 A VSS 3e-15
.ends core
