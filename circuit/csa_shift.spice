.subckt csa_shift VDD VSS F OUT DF VBO VBB

* FIXED SHIFT CURRENT
XPF FS VBO VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=7.04 L=1 AD=2.0416 AS=2.0416 PD=14.66 PS=14.66 $ 4/5 of the VBO diode, about 10 uA, under the least the servo asks for
XPFC F VCF FS VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=2 AD=2.9 AS=5.8 PD=20.58 PS=41.16 $ cascode, so F's swing and VDD do not move the fixed part
XNCF VCF VBB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ 1/5 of the VBB unit, 2.5 uA
XPCF VCF VCF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=4 AD=0.435 AS=0.435 PD=3.58 PS=3.58 $ long, so its VSG exceeds the cascode's by the source's VSD

* SHIFT RESISTOR
XS1 F S1 VSS sky130_fd_pr__res_high_po w=1 l=18.52 $ six 6.4 kohm units
XS2 S1 S2 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS3 S2 S3 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS4 S3 S4 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS5 S4 S5 VSS sky130_fd_pr__res_high_po w=1 l=18.52
XS6 S5 OUT VSS sky130_fd_pr__res_high_po w=1 l=18.52

* START-UP AID
* While the output is clipped high the follower takes all of I1 and its drain DF falls about
* 1 V, which turns this device on and lifts F, so the DC loop charges IN through Mf faster.
* In normal operation DF sits 0.3 to 0.45 V below VDD and the device is off.
XPA F DF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ up to about 20 uA with DF 1 V down, under 1 nA in normal operation
.ends csa_shift
