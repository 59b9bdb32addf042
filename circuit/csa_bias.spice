.subckt csa_bias VDD VSS IBIAS VBNC VBP VBPC VBO VBC VBB

* REFERENCE
XMREF IBIAS IBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 nf=2 AD=5.8 AS=11.6 PD=40.58 PS=81.16 $ one fold-sink unit at 100 uA
XRREF SREF VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5 $ same 8 kohm unit as the fold sink

* BRANCH SINKS
XN1 VBP IBIAS S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ eighth unit, 12.5 uA
XR1 S1 VSS VSS sky130_fd_pr__res_high_po w=1 l=196 $ eight units in length, 64 kohm
XN2 VBPC IBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ eighth unit, 12.5 uA
XR2 S2 VSS VSS sky130_fd_pr__res_high_po w=1 l=196 $ eight units in length, 64 kohm
XN3 VBO IBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ eighth unit, 12.5 uA
XR3 S3 VSS VSS sky130_fd_pr__res_high_po w=1 l=196 $ eight units in length, 64 kohm
XN4 VBC IBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ eighth unit, 12.5 uA
XR4 S4 VSS VSS sky130_fd_pr__res_high_po w=1 l=196 $ eight units in length, 64 kohm

* PMOS LOAD AND CASCODE GATES
XPL VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=93.75 L=8 nf=6 AD=13.59 AS=18.12 PD=95.49 PS=127.3 $ 1/32 of the core load
XPLT X2 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=187.5 L=8 nf=12 AD=27.19 AS=31.72 PD=191 PS=222.8 $ twice the density needed, so it sits in triode
XPCR VBPC VBPC X2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.8 L=1 AD=0.522 AS=0.522 PD=4.18 PS=4.18 $ about fifteen times the cascode density, so the load gets about 0.4 V

* OUTPUT STAGE GATES
XPO VBO VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8.8 L=1 AD=2.552 AS=2.552 PD=18.18 PS=18.18 $ 1/96 of I1, less 15 % for its larger VSD
XPOT X4 VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20.84 L=1 AD=6.044 AS=6.044 PD=42.26 PS=42.26 $ twice the density needed, so it sits in triode
XPCC VBC VBC X4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.52 L=0.5 AD=0.1508 AS=0.1508 PD=1.62 PS=1.62 $ eight times the MC density, so I1 keeps about 0.3 V
XP6 VBB VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10.42 L=1 AD=3.022 AS=3.022 PD=21.42 PS=21.42 $ 12.5 uA source for IB
XNB VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 1/24 of IB

* NMOS CASCODE GATE
XP5 VBNC VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10.42 L=1 AD=3.022 AS=3.022 PD=21.42 PS=21.42 $ 12.5 uA source for the cascode replica
XNCR VBNC VBNC X5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.25 L=1 AD=1.812 AS=1.812 PD=13.08 PS=13.08 $ 1/32 of the NMOS cascode
XR5 X5 VSS VSS sky130_fd_pr__res_high_po w=1 l=280 $ 91 kohm, so X5 and the fold node sit 1.42 times the sink's degeneration drop
.ends csa_bias
