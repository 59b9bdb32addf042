v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -580 300 -560 {lab=VDD}
N 300 -460 300 -440 {lab=VSS}
N 130 -520 170 -520 {lab=TEST}
N 130 -500 170 -500 {lab=TEST_EN}
N 430 -520 470 -520 {lab=TPLATE}
N 300 -120 300 -100 {lab=VDD}
N 300 80 300 100 {lab=VSS}
N 130 -60 170 -60 {lab=IBIAS}
N 430 -60 470 -60 {lab=VBNC}
N 430 -40 470 -40 {lab=VBP}
N 430 -20 470 -20 {lab=VBPC}
N 430 0 470 0 {lab=VBO}
N 430 20 470 20 {lab=VBC}
N 430 40 470 40 {lab=VBB}
N 800 -640 800 -620 {lab=VDD}
N 860 -640 860 -620 {lab=VDD}
N 800 -400 800 -380 {lab=VSS}
N 630 -580 670 -580 {lab=IN}
N 630 -520 670 -520 {lab=OUT}
N 930 -560 970 -560 {lab=F}
N 930 -580 970 -580 {lab=GAIN}
N 930 -540 970 -540 {lab=FOLD}
N 630 -560 670 -560 {lab=TPLATE}
N 630 -540 670 -540 {lab=VFB}
N 630 -500 670 -500 {lab=VBNF}
N 630 -480 670 -480 {lab=VBNCF}
N 630 -460 670 -460 {lab=VBPF}
N 630 -440 670 -440 {lab=VBPCF}
N 800 -100 800 -80 {lab=VDD}
N 800 60 800 80 {lab=VSS}
N 630 -40 670 -40 {lab=IBIAS}
N 630 -20 670 -20 {lab=VBNC}
N 630 0 670 0 {lab=VBP}
N 630 20 670 20 {lab=VBPC}
N 930 -40 970 -40 {lab=VBNF}
N 930 -20 970 -20 {lab=VBNCF}
N 930 0 970 0 {lab=VBPF}
N 930 20 970 20 {lab=VBPCF}
N 1300 -580 1300 -560 {lab=VDD}
N 1300 -460 1300 -440 {lab=VSS}
N 1130 -520 1170 -520 {lab=F}
N 1130 -500 1170 -500 {lab=OUT}
N 1430 -520 1470 -520 {lab=DF}
N 1300 -270 1300 -250 {lab=VDD}
N 1300 -70 1300 -50 {lab=VSS}
N 1130 -210 1170 -210 {lab=GAIN}
N 1430 -210 1470 -210 {lab=OUT}
N 1430 -190 1470 -190 {lab=A}
N 1130 -170 1170 -170 {lab=A}
N 1130 -190 1170 -190 {lab=DF}
N 1130 -150 1170 -150 {lab=VBO}
N 1130 -130 1170 -130 {lab=VBC}
N 1130 -110 1170 -110 {lab=VBB}
N 1300 260 1300 280 {lab=VSS}
N 1130 140 1170 140 {lab=IN}
N 1130 160 1170 160 {lab=GAIN}
N 1130 180 1170 180 {lab=FOLD}
N 1130 200 1170 200 {lab=A}
N 1130 220 1170 220 {lab=OUT}
C {devices/iopin.sym} -40 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -520 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 -480 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -80 -440 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -40 -400 0 0 {name=p5 lab=TEST}
C {devices/ipin.sym} -40 -360 0 0 {name=p6 lab=TEST_EN}
C {devices/ipin.sym} -40 -320 0 0 {name=p7 lab=VFB}
C {devices/ipin.sym} -40 -280 0 0 {name=p8 lab=IBIAS}
C {csa_test.sym} 300 -500 0 0 {name=Xtest}
C {devices/lab_pin.sym} 300 -580 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 130 -520 0 0 {name=l3 lab=TEST}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l4 lab=TEST_EN}
C {devices/lab_pin.sym} 470 -520 0 1 {name=l5 lab=TPLATE}
C {csa_bias.sym} 300 0 0 0 {name=Xbias}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 300 100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l8 lab=IBIAS}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l9 lab=VBNC}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l11 lab=VBPC}
C {devices/lab_pin.sym} 470 0 0 1 {name=l12 lab=VBO}
C {devices/lab_pin.sym} 470 20 0 1 {name=l13 lab=VBC}
C {devices/lab_pin.sym} 470 40 0 1 {name=l14 lab=VBB}
C {csa_core.sym} 800 -500 0 0 {name=Xcore}
C {devices/lab_pin.sym} 800 -640 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 860 -640 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 630 -580 0 0 {name=l17 lab=IN}
C {devices/lab_pin.sym} 630 -520 0 0 {name=l18 lab=OUT}
C {devices/lab_pin.sym} 970 -560 0 1 {name=l19 lab=F}
C {devices/lab_pin.sym} 970 -580 0 1 {name=l20 lab=GAIN}
C {devices/lab_pin.sym} 970 -540 0 1 {name=l21 lab=FOLD}
C {devices/lab_pin.sym} 630 -560 0 0 {name=l22 lab=TPLATE}
C {devices/lab_pin.sym} 630 -540 0 0 {name=l23 lab=VFB}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l24 lab=VBNF}
C {devices/lab_pin.sym} 630 -480 0 0 {name=l25 lab=VBNCF}
C {devices/lab_pin.sym} 630 -460 0 0 {name=l26 lab=VBPF}
C {devices/lab_pin.sym} 630 -440 0 0 {name=l27 lab=VBPCF}
C {csa_filter.sym} 800 0 0 0 {name=Xfilter}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 800 80 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 630 -40 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 630 -20 0 0 {name=l31 lab=VBNC}
C {devices/lab_pin.sym} 630 0 0 0 {name=l32 lab=VBP}
C {devices/lab_pin.sym} 630 20 0 0 {name=l33 lab=VBPC}
C {devices/lab_pin.sym} 970 -40 0 1 {name=l34 lab=VBNF}
C {devices/lab_pin.sym} 970 -20 0 1 {name=l35 lab=VBNCF}
C {devices/lab_pin.sym} 970 0 0 1 {name=l36 lab=VBPF}
C {devices/lab_pin.sym} 970 20 0 1 {name=l37 lab=VBPCF}
C {csa_shift.sym} 1300 -500 0 0 {name=Xshift}
C {devices/lab_pin.sym} 1300 -580 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1130 -520 0 0 {name=l40 lab=F}
C {devices/lab_pin.sym} 1130 -500 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 1470 -520 0 1 {name=l42 lab=DF}
C {csa_out.sym} 1300 -150 0 0 {name=Xout}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1130 -210 0 0 {name=l45 lab=GAIN}
C {devices/lab_pin.sym} 1470 -210 0 1 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 1470 -190 0 1 {name=l47 lab=A}
C {devices/lab_pin.sym} 1130 -170 0 0 {name=l48 lab=A}
C {devices/lab_pin.sym} 1130 -190 0 0 {name=l49 lab=DF}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l50 lab=VBO}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l51 lab=VBC}
C {devices/lab_pin.sym} 1130 -110 0 0 {name=l52 lab=VBB}
C {csa_wires.sym} 1300 200 0 0 {name=Xwires}
C {devices/lab_pin.sym} 1300 280 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1130 140 0 0 {name=l54 lab=IN}
C {devices/lab_pin.sym} 1130 160 0 0 {name=l55 lab=GAIN}
C {devices/lab_pin.sym} 1130 180 0 0 {name=l56 lab=FOLD}
C {devices/lab_pin.sym} 1130 200 0 0 {name=l57 lab=A}
C {devices/lab_pin.sym} 1130 220 0 0 {name=l58 lab=OUT}
