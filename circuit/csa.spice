.subckt csa VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS
Xcore VSS VDDI IN OUT F GAIN FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF csa_core
Xfilter VSS VDDI IBIAS VBNC VBP VBPC VBNF VBNCF VBPF VBPCF csa_filter
Xshift VDD VSS F OUT DF VBO VBB csa_shift
Xservo VDD VSS OUT VREF F VBB csa_servo
Xout VDD VSS GAIN OUT A A DF VBO VBC VBB csa_out
Xbias VDD VSS VDDI IBIAS VBNC VBP VBPC VBO VBC VBB csa_bias
Xdecay VDD VSS F VFB VBB VBO csa_decay
Xtest VDD VSS TEST TEST_EN TPLATE csa_test
Xwires VSS IN GAIN FOLD A OUT csa_wires
.ends csa
