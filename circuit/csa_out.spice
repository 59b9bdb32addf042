.subckt csa_out VDD VSS GAIN OUT A AG DF VBO VBC VBB

* FOLLOWER AND CURRENT SOURCE
XI1 DF VBOF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ 1.2 mA with about 0.3 V of VSD
XMC A VBC DF VDD sky130_fd_pr__pfet_g5v0d10v5 W=100 L=0.5 nf=10 AD=14.5 AS=17.4 PD=102.9 PS=123.5 $ passes I1 - IF to A
XMF DF GAIN OUT OUT sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=1 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ follower, body on source in its own p-well; wide for a small VGS at fs_hot

* SHUNT AND ITS GATE NODE
* A and AG are one net at the level above. They are separate ports so that a testbench can open the local loop there.
XIB A VBBF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=120 L=2 nf=12 AD=17.4 AS=20.3 PD=123.5 PS=144.1 $ 0.3 mA, 24 times the bias unit
XMS OUT AG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=40 AD=58 AS=60.9 PD=411.6 PS=432.2 $ sinks 10 mA at ss_hot with VDS near 0.8 V
XRZ A AZ sky130_fd_pr__res_generic_po w=1 l=4 $ about 200 ohm, a zero near 100 MHz for the margin at the 0.8 V-low point
XCA1 AZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ local loop compensation, 7.4 pF
XCA2 AZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 AZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA4 AZ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BIAS FILTERS
XRRO1 RO1 VSS VBO VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ complementary MOS resistor: the PMOS holds the value at ss_cold
XRRO1N RO1 VDD VBO VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the NMOS charges the filter at power-up, when the PMOS is below threshold
XRRO2 RO2 VSS RO1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO2N RO2 VDD RO1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO3 RO3 VSS RO2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO3N RO3 VDD RO2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO4 RO4 VSS RO3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO4N RO4 VDD RO3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO5 RO5 VSS RO4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO5N RO5 VDD RO4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO6 VBOF VSS RO5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRO6N VBOF VDD RO5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCO1 VBOF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF to VDD, I1 is referred to the supply
XCO2 VBOF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRRB1 RB1 VDD VBB VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ NMOS because VBB sits near 1.1 V, where a PMOS resistor turns off at ss_cold
XRRB2 RB2 VDD RB1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRB3 RB3 VDD RB2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRB4 RB4 VDD RB3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRB5 RB5 VDD RB4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRB6 VBBF VDD RB5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCB1 VBBF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF to VSS
XCB2 VBBF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends csa_out
