v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_wires.sym]]/../circuit/csa_wires.spice])"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 40 {}
L 4 -110 40 110 40 {}
L 4 -110 -80 -110 40 {}
L 4 0 40 0 60 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 -130 20 -110 20 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -132.5 -62.5 -127.5 -57.5 {name=IN dir=in}
B 5 -132.5 -42.5 -127.5 -37.5 {name=GAIN dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=FOLD dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=A dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=OUT dir=in}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
T {IN} -105 -66 0 0 0.2 0.2 {}
T {GAIN} -105 -46 0 0 0.2 0.2 {}
T {FOLD} -105 -26 0 0 0.2 0.2 {}
T {A} -105 -6 0 0 0.2 0.2 {}
T {OUT} -105 14 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
