.subckt csa_decay VDD VSS F VFB VBB VBO

* REPLICA OF ONE MF SEGMENT
* The source and n-well sit on F, which equals IN at DC, so Mf's VSG equals the replica's and
* its overdrive follows the replica's current, not a board voltage.
XR1 VG VG F F sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ Mf's own segment, so width and length effects track
XR2 VG VG F F sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XR3 VG VG F F sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XR4 VG VG F F sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNS VG VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.63 L=2 AD=0.1827 AS=0.1827 PD=1.84 PS=1.84 $ 1/8 of the 12.5 uA VBB unit; a larger current would push VFB under 0.1 V at ss_cold

* GATE FILTER
* The replica's gate follows F during a pulse. About 10 Mohm and 1.8 pF let Mf's gates follow
* it only over the decay, which shortens the full-scale decay without coupling the step into
* IN. A board source on VFB overrides the replica through the same resistance.
XPB X VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ about 40 nA from the output-stage gate line
XNX X X VG VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=14 AD=0.2436 AS=0.2436 PD=2.42 PS=2.42 $ twice the resistor width, so each resistor runs at half its density near 3 Mohm
XNR1 VG X R1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNR2 R1 X R2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNR3 R2 X VFB VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCG VFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, a filter corner near 9 kHz
.ends csa_decay
