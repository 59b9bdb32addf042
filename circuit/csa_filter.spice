.subckt csa_filter VSS VDDI VBN VBNC VBP VBPC VBNF VBNCF VBPF VBPCF

* BIAS FILTERS
XRN1 VBN VSS RN1 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ complementary MOS resistor: the PMOS holds the value at ss_cold
XRN1N VBN VDDI RN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the NMOS charges the filter at power-up, when the PMOS is below threshold
XRN2 RN1 VSS RN2 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN2N RN1 VDDI RN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN3 RN2 VSS RN3 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN3N RN2 VDDI RN3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN4 RN3 VSS RN4 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN4N RN3 VDDI RN4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN5 RN4 VSS RN5 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN5N RN4 VDDI RN5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN6 RN5 VSS VBNF VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRN6N RN5 VDDI VBNF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCN VSS VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=13 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ 13000 um2, about 40 pF, so the resistor noise left at 160 kHz stays small
XRP1 VBP VSS RP1 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ MOS resistor, gate on VSS
XRP1N VBP VDDI RP1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the NMOS charges the filter at power-up, when the PMOS is below threshold
XRP2 RP1 VSS RP2 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP2N RP1 VDDI RP2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP3 RP2 VSS RP3 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP3N RP2 VDDI RP3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP4 RP3 VSS RP4 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP4N RP3 VDDI RP4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP5 RP4 VSS RP5 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP5N RP4 VDDI RP5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP6 RP5 VSS VBPF VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRP6N RP5 VDDI VBPF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCP1 VBPF VDDI sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7 pF to VDDI so VBPF follows the load's supply
XCP2 VBPF VDDI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP3 VBPF VDDI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCP4 VBPF VDDI sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRRC1 RC1 VSS VBNC VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ complementary MOS resistor; the cascode gate is filtered too because its bias noise reached the fold node
XRRC1N RC1 VDDI VBNC VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the NMOS charges the filter at power-up, when the PMOS is below threshold
XRRC2 RC2 VSS RC1 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC2N RC2 VDDI RC1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC3 RC3 VSS RC2 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC3N RC3 VDDI RC2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC4 RC4 VSS RC3 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC4N RC4 VDDI RC3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC5 RC5 VSS RC4 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC5N RC5 VDDI RC4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC6 VBNCF VSS RC5 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRC6N VBNCF VDDI RC5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCNC VSS VBNCF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1000 L=10 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ 10000 um2, about 30 pF, so GAIN's swing does not kick the cascode gate
XRRPC1 RPC1 VSS VBPC VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the PMOS cascode gate is filtered as well, its replica noise reached GAIN
XRRPC1N RPC1 VDDI VBPC VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 $ the NMOS charges the filter at power-up, when the PMOS is below threshold
XRRPC2 RPC2 VSS RPC1 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC2N RPC2 VDDI RPC1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC3 RPC3 VSS RPC2 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC3N RPC3 VDDI RPC2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC4 RPC4 VSS RPC3 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC4N RPC4 VDDI RPC3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC5 RPC5 VSS RPC4 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC5N RPC5 VDDI RPC4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC6 VBPCF VSS RPC5 VDDI sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRRPC6N VBPCF VDDI RPC5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=14 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCPC VDDI VBPCF VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=10 nf=50 AD=145 AS=150.8 PD=1014 PS=1055 $ 10000 um2 of PMOS to VDDI, so the cascode gate follows the supply of its source and GAIN's swing does not kick it
.ends csa_filter
