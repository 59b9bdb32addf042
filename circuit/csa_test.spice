.subckt csa_test VDD VSS TEST TEST_EN TPLATE

* TEST_EN INVERTER
XMINVP TEST_EN_B TEST_EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 AD=1.16 AS=1.16 PD=8.58 PS=8.58 $ about 0.5 pF of switch gates, mostly the plate switch, gives 2 to 3.5 ns edges
XMINVN TEST_EN_B TEST_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58 $ slow edges are harmless because the test waits out the enable spikes

* TEST SWITCH
XMTGN TEST TEST_EN TPLATE VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ 275 ohm at TEST = 0 V and ss_hot, so Ron Ctest is 0.3 ns
XMTGP TEST TEST_EN_B TPLATE VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ conducts only above mid-rail, where the pair stays under 1 kohm

* PLATE GROUND
XMGND TPLATE TEST_EN_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 nf=4 AD=5.8 AS=8.7 PD=41.16 PS=61.74 $ L 4 because shorter fully-on devices read negative thermal noise in this kit; about 0.5 ns to ground
.ends
