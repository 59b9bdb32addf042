v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 800 -380 800 -360 {lab=VSS}
N 800 -620 800 -600 {lab=VDDI}
N 630 -560 670 -560 {lab=IN}
N 630 -500 670 -500 {lab=OUT}
N 930 -540 970 -540 {lab=F}
N 930 -560 970 -560 {lab=GAIN}
N 930 -520 970 -520 {lab=FOLD}
N 630 -540 670 -540 {lab=TPLATE}
N 630 -520 670 -520 {lab=VFB}
N 630 -480 670 -480 {lab=VBNF}
N 630 -460 670 -460 {lab=VBNCF}
N 630 -440 670 -440 {lab=VBPF}
N 630 -420 670 -420 {lab=VBPCF}
N 800 40 800 60 {lab=VSS}
N 800 -120 800 -100 {lab=VDDI}
N 630 -60 670 -60 {lab=IBIAS}
N 630 -40 670 -40 {lab=VBNC}
N 630 -20 670 -20 {lab=VBP}
N 630 0 670 0 {lab=VBPC}
N 930 -60 970 -60 {lab=VBNF}
N 930 -40 970 -40 {lab=VBNCF}
N 930 -20 970 -20 {lab=VBPF}
N 930 0 970 0 {lab=VBPCF}
N 1300 -620 1300 -600 {lab=VDD}
N 1300 -460 1300 -440 {lab=VSS}
N 1130 -560 1170 -560 {lab=F}
N 1130 -540 1170 -540 {lab=OUT}
N 1430 -560 1470 -560 {lab=DF}
N 1130 -520 1170 -520 {lab=VBO}
N 1130 -500 1170 -500 {lab=VBB}
N 1800 -620 1800 -600 {lab=VDD}
N 1800 -480 1800 -460 {lab=VSS}
N 1630 -560 1670 -560 {lab=OUT}
N 1630 -540 1670 -540 {lab=VREF}
N 1930 -560 1970 -560 {lab=F}
N 1630 -520 1670 -520 {lab=VBB}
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
N 300 -120 300 -100 {lab=VDD}
N 300 80 300 100 {lab=VSS}
N 360 -120 360 -100 {lab=VDDI}
N 130 -60 170 -60 {lab=IBIAS}
N 430 -60 470 -60 {lab=VBNC}
N 430 -40 470 -40 {lab=VBP}
N 430 -20 470 -20 {lab=VBPC}
N 430 0 470 0 {lab=VBO}
N 430 20 470 20 {lab=VBC}
N 430 40 470 40 {lab=VBB}
N 1800 -120 1800 -100 {lab=VDD}
N 1800 20 1800 40 {lab=VSS}
N 1630 -60 1670 -60 {lab=F}
N 1930 -60 1970 -60 {lab=VFB}
N 1630 -40 1670 -40 {lab=VBB}
N 1630 -20 1670 -20 {lab=VBO}
N 300 -580 300 -560 {lab=VDD}
N 300 -460 300 -440 {lab=VSS}
N 130 -520 170 -520 {lab=TEST}
N 130 -500 170 -500 {lab=TEST_EN}
N 430 -520 470 -520 {lab=TPLATE}
N 1300 310 1300 330 {lab=VSS}
N 1130 190 1170 190 {lab=IN}
N 1130 210 1170 210 {lab=GAIN}
N 1130 230 1170 230 {lab=FOLD}
N 1130 250 1170 250 {lab=A}
N 1130 270 1170 270 {lab=OUT}
C {devices/iopin.sym} -40 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 -520 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -40 -480 0 1 {name=p3 lab=VDDI}
C {devices/ipin.sym} -40 -440 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -40 -400 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -40 -360 0 0 {name=p6 lab=TEST}
C {devices/ipin.sym} -40 -320 0 0 {name=p7 lab=TEST_EN}
C {devices/ipin.sym} -40 -280 0 0 {name=p8 lab=VFB}
C {devices/ipin.sym} -40 -240 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} -40 -200 0 0 {name=p10 lab=IBIAS}
C {csa_core.sym} 800 -500 0 0 {name=Xcore}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 800 -620 0 1 {name=l2 lab=VDDI}
C {devices/lab_pin.sym} 630 -560 0 0 {name=l3 lab=IN}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 970 -540 0 1 {name=l5 lab=F}
C {devices/lab_pin.sym} 970 -560 0 1 {name=l6 lab=GAIN}
C {devices/lab_pin.sym} 970 -520 0 1 {name=l7 lab=FOLD}
C {devices/lab_pin.sym} 630 -540 0 0 {name=l8 lab=TPLATE}
C {devices/lab_pin.sym} 630 -520 0 0 {name=l9 lab=VFB}
C {devices/lab_pin.sym} 630 -480 0 0 {name=l10 lab=VBNF}
C {devices/lab_pin.sym} 630 -460 0 0 {name=l11 lab=VBNCF}
C {devices/lab_pin.sym} 630 -440 0 0 {name=l12 lab=VBPF}
C {devices/lab_pin.sym} 630 -420 0 0 {name=l13 lab=VBPCF}
C {csa_filter.sym} 800 0 0 0 {name=Xfilter}
C {devices/lab_pin.sym} 800 60 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l15 lab=VDDI}
C {devices/lab_pin.sym} 630 -60 0 0 {name=l16 lab=IBIAS}
C {devices/lab_pin.sym} 630 -40 0 0 {name=l17 lab=VBNC}
C {devices/lab_pin.sym} 630 -20 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 630 0 0 0 {name=l19 lab=VBPC}
C {devices/lab_pin.sym} 970 -60 0 1 {name=l20 lab=VBNF}
C {devices/lab_pin.sym} 970 -40 0 1 {name=l21 lab=VBNCF}
C {devices/lab_pin.sym} 970 -20 0 1 {name=l22 lab=VBPF}
C {devices/lab_pin.sym} 970 0 0 1 {name=l23 lab=VBPCF}
C {csa_shift.sym} 1300 -500 0 0 {name=Xshift}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1300 -440 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1130 -560 0 0 {name=l26 lab=F}
C {devices/lab_pin.sym} 1130 -540 0 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1470 -560 0 1 {name=l28 lab=DF}
C {devices/lab_pin.sym} 1130 -520 0 0 {name=l29 lab=VBO}
C {devices/lab_pin.sym} 1130 -500 0 0 {name=l30 lab=VBB}
C {csa_servo.sym} 1800 -500 0 0 {name=Xservo}
C {devices/lab_pin.sym} 1800 -620 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1800 -460 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1630 -560 0 0 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1630 -540 0 0 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 1970 -560 0 1 {name=l35 lab=F}
C {devices/lab_pin.sym} 1630 -520 0 0 {name=l36 lab=VBB}
C {csa_out.sym} 1300 -150 0 0 {name=Xout}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1130 -210 0 0 {name=l39 lab=GAIN}
C {devices/lab_pin.sym} 1470 -210 0 1 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 1470 -190 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} 1130 -170 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 1130 -190 0 0 {name=l43 lab=DF}
C {devices/lab_pin.sym} 1130 -150 0 0 {name=l44 lab=VBO}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l45 lab=VBC}
C {devices/lab_pin.sym} 1130 -110 0 0 {name=l46 lab=VBB}
C {csa_bias.sym} 300 0 0 0 {name=Xbias}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 300 100 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 360 -120 0 1 {name=l49 lab=VDDI}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 470 -60 0 1 {name=l51 lab=VBNC}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 470 -20 0 1 {name=l53 lab=VBPC}
C {devices/lab_pin.sym} 470 0 0 1 {name=l54 lab=VBO}
C {devices/lab_pin.sym} 470 20 0 1 {name=l55 lab=VBC}
C {devices/lab_pin.sym} 470 40 0 1 {name=l56 lab=VBB}
C {csa_decay.sym} 1800 0 0 0 {name=Xdecay}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1800 40 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1630 -60 0 0 {name=l59 lab=F}
C {devices/lab_pin.sym} 1970 -60 0 1 {name=l60 lab=VFB}
C {devices/lab_pin.sym} 1630 -40 0 0 {name=l61 lab=VBB}
C {devices/lab_pin.sym} 1630 -20 0 0 {name=l62 lab=VBO}
C {csa_test.sym} 300 -500 0 0 {name=Xtest}
C {devices/lab_pin.sym} 300 -580 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 130 -520 0 0 {name=l65 lab=TEST}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l66 lab=TEST_EN}
C {devices/lab_pin.sym} 470 -520 0 1 {name=l67 lab=TPLATE}
C {csa_wires.sym} 1300 250 0 0 {name=Xwires}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1130 190 0 0 {name=l69 lab=IN}
C {devices/lab_pin.sym} 1130 210 0 0 {name=l70 lab=GAIN}
C {devices/lab_pin.sym} 1130 230 0 0 {name=l71 lab=FOLD}
C {devices/lab_pin.sym} 1130 250 0 0 {name=l72 lab=A}
C {devices/lab_pin.sym} 1130 270 0 0 {name=l73 lab=OUT}
