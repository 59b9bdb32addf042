.subckt csa_core VSS VDDI IN OUT F GAIN FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF

* INPUT AND FOLD
XM1A FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ six of 1000/0.5 in weak inversion: VSG near 0.95 V lifts IN for Mf, source and well on the filtered VDDI
XM1B FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XM1C FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XM1D FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XM1E FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XM1F FOLD IN VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XMSINK FOLD VBNF SRC VSS sky130_fd_pr__nfet_g5v0d10v5 W=640 L=2 nf=32 AD=92.8 AS=98.6 PD=649.3 PS=689.9 $ first half of 16 fold-sink units, 100 uA each
XMSINKB FOLD VBNF SRC VSS sky130_fd_pr__nfet_g5v0d10v5 W=640 L=2 nf=32 AD=92.8 AS=98.6 PD=649.3 PS=689.9
XRS1 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21 $ 4.4 kohm units, 274 ohm in all, so the sink leaves the cascode room at ss_hot
XRS2 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS3 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS4 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS5 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS6 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS7 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS8 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS9 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS10 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS11 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS12 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS13 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS14 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS15 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XRS16 SRC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.21
XMCN GAIN VBNCF FOLD VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 AD=58 AS=63.8 PD=405.8 PS=446.4 $ L 2 for output resistance at the 0.8 V-low point

* CASCODE LOAD
XMCP GAIN VBPCF LOADD VDDI sky130_fd_pr__pfet_g5v0d10v5 W=500 L=1 nf=25 AD=75.4 AS=75.4 PD=527.5 PS=527.5 $ L 1 for output resistance
XMLA LOADD VBPF VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ L 8 for 1/f, wide for a small VSD
XMLB LOADD VBPF VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
XMLC LOADD VBPF VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055

* GAIN COMPENSATION
XMCC VSS GAIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=130 L=8 nf=13 AD=18.85 AS=21.75 PD=133.3 PS=153.9 $ about 3.2 pF

* FEEDBACK
XCF1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26 $ four units of 1.04 pF in all centre the extracted gain between the capacitor corners
XCF2 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
XCF3 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
XCF4 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
XMF1 F1 VFB IN IN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ nine segments, L/W 313 in all
XMF2 F2 VFB F1 F1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ own n-well on its IN-side terminal
XMF3 F3 VFB F2 F2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF4 F4 VFB F3 F3 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF5 F5 VFB F4 F4 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF6 F6 VFB F5 F5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF7 F7 VFB F6 F6 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF8 F8 VFB F7 F7 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF9 F VFB F8 F8 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14.6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* TEST INJECTION
XCT1 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26 $ same units as Cf so the test gain tracks it
XCT2 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
XCT3 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
XCT4 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.26 l=11.26
.ends csa_core
