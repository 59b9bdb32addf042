.subckt csa_core VDD VSS IN OUT GAIN FOLD TPLATE VFB VBN VBNC VBP VBPC

* INPUT AND FOLD
XM1 FOLD IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=450 L=3 nf=30 AD=65.25 AS=69.6 PD=458.7 PS=489.3 $ W/L 150 leaves GAIN headroom at fs_hot, 1350 um2 for 1/f
XMSINK FOLD VBNF SRC VSS sky130_fd_pr__nfet_g5v0d10v5 W=640 L=2 nf=32 AD=92.8 AS=98.6 PD=649.3 PS=689.9 $ 16 fold-sink units, 100 uA each, L 2 for output resistance
XRS1 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5 $ 8 kohm units, 500 ohm in all, so the sink adds 4kT/500
XRS2 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS3 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS4 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS5 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS6 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS7 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS8 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS9 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS10 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS11 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS12 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS13 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS14 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS15 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XRS16 SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=23.5
XMCN GAIN VBNCF FOLD VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=1 nf=20 AD=29 AS=31.9 PD=205.8 PS=226.4 $ L 1 for output resistance, fold pole still far above the crossover

* CASCODE LOAD
XMCP GAIN VBPCF LOADD VDD sky130_fd_pr__pfet_g5v0d10v5 W=500 L=1 nf=25 AD=75.4 AS=75.4 PD=527.5 PS=527.5 $ L 1 for output resistance
XMLA LOADD VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ L 8 for 1/f, wide for a small VSD
XMLB LOADD VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ second third of the 0.4 mA load
XMLC LOADD VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ last third of the 0.4 mA load

* GAIN COMPENSATION
XMCC VSS GAIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=5 AD=1.45 AS=1.45 PD=10.58 PS=10.58 $ about 75 fF, trims the phase at the 10 pF detector

* FEEDBACK
XCF1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23 $ four units of 1.04 pF in all centre the gain near 0.94 mV/fC
XCF2 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
XCF3 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
XCF4 IN OUT sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
XMF1 F1 VFB IN IN sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ narrowest width, nine segments give L/W 400 so it stays in triode over the 0.8 V swing
XMF2 F2 VFB F1 F1 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ own n-well on its IN-side terminal
XMF3 F3 VFB F2 F2 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF4 F4 VFB F3 F3 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF5 F5 VFB F4 F4 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF6 F6 VFB F5 F5 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF7 F7 VFB F6 F6 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF8 F8 VFB F7 F7 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMF9 OUT VFB F8 F8 sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18.67 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* TEST INJECTION
XCT1 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23 $ same units as Cf so the test gain tracks it
XCT2 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
XCT3 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23
XCT4 IN TPLATE sky130_fd_pr__cap_mim_m3_1 w=11.23 l=11.23

* BIAS FILTERS
XRN1 VBN VSS RN1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ MOS resistor with its gate on VSS, so it stays on at ss_cold
XRN2 RN1 VSS RN2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN3 RN2 VSS RN3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN4 RN3 VSS RN4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN5 RN4 VSS RN5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN6 RN5 VSS VBNF VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCN VSS VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=13 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ 13000 um2, about 40 pF, so the resistor noise left at 160 kHz stays small
XRP1 VBP VSS RP1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ MOS resistor, gate on VSS
XRP2 RP1 VSS RP2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP3 RP2 VSS RP3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP4 RP3 VSS RP4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP5 RP4 VSS RP5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP6 RP5 VSS VBPF VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCP1 VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7 pF to VDD so VBPF follows the supply
XCP2 VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3 VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP4 VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRRC1 RC1 VSS VBNC VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ MOS resistor with its gate on VSS; the cascode gate is filtered too because its bias noise reached the fold node
XRRC2 RC2 VSS RC1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC3 RC3 VSS RC2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC4 RC4 VSS RC3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC5 RC5 VSS RC4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC6 VBNCF VSS RC5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCNC VSS VBNCF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=20 nf=5 AD=17.4 AS=17.4 PD=121.7 PS=121.7 $ 2000 um2, about 6 pF
XRRPC1 RPC1 VSS VBPC VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the PMOS cascode gate is filtered as well, its replica noise reached GAIN
XRRPC2 RPC2 VSS RPC1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC3 RPC3 VSS RPC2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC4 RPC4 VSS RPC3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC5 RPC5 VSS RPC4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC6 VBPCF VSS RPC5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCPC1 VBPCF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.7 pF to VDD
XCPC2 VBPCF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends csa_core
