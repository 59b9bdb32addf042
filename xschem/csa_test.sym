v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_test.sym]]/../circuit/csa_test.spice])"
}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 110 -40 110 20 {}
L 4 -110 20 110 20 {}
L 4 -110 -40 -110 20 {}
L 4 0 -60 0 -40 {}
L 4 0 20 0 40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 110 -20 130 -20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -132.5 -22.5 -127.5 -17.5 {name=TEST dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=TEST_EN dir=in}
B 5 127.5 -22.5 132.5 -17.5 {name=TPLATE dir=out}
T {VDD} 0 -37 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 5 0 0 0.2 0.2 {hcenter=true}
T {TEST} -105 -26 0 0 0.2 0.2 {}
T {TEST_EN} -105 -6 0 0 0.2 0.2 {}
T {TPLATE} 105 -26 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -60 0 0 0.2 0.2 {}
