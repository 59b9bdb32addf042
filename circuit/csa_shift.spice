.subckt csa_shift VDD VSS F OUT DF

* SHIFT CURRENT
XPD P P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 nf=4 AD=5.8 AS=8.7 PD=41.16 PS=61.74 $ its VSG subtracts from the shift, against the input device's
XR1 P R1 VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ 13 units of 6.4 kohm, about 28 uA
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR6 R5 R6 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR7 R6 R7 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR8 R7 R8 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR9 R8 R9 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR10 R9 R10 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR11 R10 R11 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR12 R11 R12 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XR13 R12 VSS VSS sky130_fd_pr__res_high_po w=1 l=18.52

* SHIFT RESISTOR
XPS F P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=40 L=2 nf=4 AD=5.8 AS=8.7 PD=41.16 PS=61.74
XS1 F S1 VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ 6 of the 13 units, so F sits 6/13 of (VDD - VSG) above OUT
XS2 S1 S2 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS3 S2 S3 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS4 S3 S4 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS5 S4 S5 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS6 S5 OUT VSS sky130_fd_pr__res_high_po w=1 l=18.52

* START-UP AID
* While the output is clipped high the follower takes all of I1 and its drain DF falls about
* 1 V, which turns this device on and lifts F, so the DC loop charges IN through Mf faster.
* In normal operation DF sits 0.3 to 0.45 V below VDD and the device is off.
XPA F DF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
.ends csa_shift
