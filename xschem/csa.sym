v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 60 {}
L 4 -110 60 110 60 {}
L 4 -110 -80 -110 60 {}
L 4 0 -100 0 -80 {}
L 4 60 -100 60 -80 {}
L 4 0 60 0 80 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 -130 20 -110 20 {}
L 4 -130 40 -110 40 {}
L 4 110 -60 130 -60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=VDDI dir=inout}
B 5 -132.5 -62.5 -127.5 -57.5 {name=IN dir=in}
B 5 127.5 -62.5 132.5 -57.5 {name=OUT dir=out}
B 5 -132.5 -42.5 -127.5 -37.5 {name=TEST dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=TEST_EN dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=VFB dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=VREF dir=in}
B 5 -132.5 37.5 -127.5 42.5 {name=IBIAS dir=in}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VDDI} 60 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 45 0 0 0.2 0.2 {hcenter=true}
T {IN} -105 -66 0 0 0.2 0.2 {}
T {TEST} -105 -46 0 0 0.2 0.2 {}
T {TEST_EN} -105 -26 0 0 0.2 0.2 {}
T {VFB} -105 -6 0 0 0.2 0.2 {}
T {VREF} -105 14 0 0 0.2 0.2 {}
T {IBIAS} -105 34 0 0 0.2 0.2 {}
T {OUT} 105 -66 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
