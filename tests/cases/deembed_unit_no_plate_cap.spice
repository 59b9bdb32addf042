.subckt mim_unit TOP BOT VSUBS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 TOP VSUBS 1f
.ends
