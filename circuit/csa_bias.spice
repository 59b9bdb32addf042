.subckt csa_bias VDD VSS VDDI IBIAS VBNC VBP VBPC VBO VBC VBB

* REFERENCE
XMREF IBIAS IBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=2 nf=4 AD=11.6 AS=17.4 PD=81.16 PS=121.7 $ one fold-sink unit at 100 uA
XRREF SREF VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21 $ same 4.4 kohm unit as the fold sink

* BRANCH SINKS
XN1 VBP IBIAS S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ eighth unit, 12.5 uA
XR1 S1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ eight units of resistance, 35 kohm
XN2 VBPC IBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ eighth unit, 12.5 uA
XR2 S2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ eight units of resistance, 35 kohm
XN3 VBO IBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ eighth unit, 12.5 uA
XR3 S3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ eight units of resistance, 35 kohm
XN4 VBC IBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ eighth unit, 12.5 uA
XR4 S4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=73.5 $ eight units of resistance, 35 kohm

* PMOS LOAD AND CASCODE GATES
* On the quiet input-branch supply, like the load and cascode they bias.
XPL VBP VBP VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=93.75 L=8 nf=6 AD=13.59 AS=18.12 PD=95.49 PS=127.3 $ 1/32 of the core load
XPLT X2 VBP VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=187.5 L=8 nf=12 AD=27.19 AS=31.72 PD=191 PS=222.8 $ twice the density needed, so it sits in triode
XPCR VBPC VBPC X2 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1.65 L=1 AD=0.4785 AS=0.4785 PD=3.88 PS=3.88 $ under 1.8 um, where the next model bin steps VSG; shares the top headroom between the load at ff_cold and the cascode at fs_hot

* OUTPUT STAGE GATES
XPO VBO VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=8.8 L=1 AD=2.552 AS=2.552 PD=18.18 PS=18.18 $ 1/96 of I1, less 15 % for its larger VSD
XPOT X4 VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20.84 L=1 AD=6.044 AS=6.044 PD=42.26 PS=42.26 $ twice the density needed, so it sits in triode
XPCC VBC VBC X4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.52 L=0.5 AD=0.1508 AS=0.1508 PD=1.62 PS=1.62 $ eight times the MC density, so I1 keeps about 0.3 V
XP6 VBB VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10.42 L=1 AD=3.022 AS=3.022 PD=21.42 PS=21.42 $ 12.5 uA source for IB
XNB VBB VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ 1/24 of IB

* NMOS CASCODE GATE
XP5 VBNC VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10.42 L=1 AD=3.022 AS=3.022 PD=21.42 PS=21.42 $ 12.5 uA source for the cascode replica
XNCR VBNC VBNC X5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=12.5 L=2 AD=3.625 AS=3.625 PD=25.58 PS=25.58 $ 1/32 of the NMOS cascode
XRX1 X5 X6 VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ nine units at 12.5 uA put the fold node near 0.75 V, tracking the sink's degeneration
XRX2 X6 X7 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX3 X7 X8 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX4 X8 X9 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX5 X9 X10 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX6 X10 X11 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX7 X11 X12 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX8 X12 X13 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XRX9 X13 VSS VSS sky130_fd_pr__res_high_po w=1 l=18.52
.ends csa_bias
