.subckt mim_unit TOP BOT VSUBS
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 TOP BOT 12f
.ends
