.subckt csa VDD VSS IN OUT TEST TEST_EN VFB IBIAS
Xcore VDD VSS IN OUT GAIN FOLD TPLATE VFB IBIAS VBNC VBP VBPC csa_core
Xout VDD VSS GAIN OUT A A VBO VBC VBB csa_out
Xbias VDD VSS IBIAS VBNC VBP VBPC VBO VBC VBB csa_bias
Xtest VDD VSS TEST TEST_EN TPLATE csa_test
Xwires VSS IN GAIN FOLD A OUT csa_wires
.ends csa
