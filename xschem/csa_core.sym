v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_core.sym]]/../circuit/csa_core.spice])"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 100 {}
L 4 -110 100 110 100 {}
L 4 -110 -80 -110 100 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 -130 20 -110 20 {}
L 4 -130 40 -110 40 {}
L 4 -130 60 -110 60 {}
L 4 -130 80 -110 80 {}
L 4 110 -60 130 -60 {}
L 4 110 -40 130 -40 {}
L 4 110 -20 130 -20 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDI dir=inout}
B 5 -132.5 -62.5 -127.5 -57.5 {name=IN dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=OUT dir=in}
B 5 127.5 -42.5 132.5 -37.5 {name=F dir=out}
B 5 127.5 -62.5 132.5 -57.5 {name=GAIN dir=out}
B 5 127.5 -22.5 132.5 -17.5 {name=FOLD dir=out}
B 5 -132.5 -42.5 -127.5 -37.5 {name=TPLATE dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VFB dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=VBNF dir=in}
B 5 -132.5 37.5 -127.5 42.5 {name=VBNCF dir=in}
B 5 -132.5 57.5 -127.5 62.5 {name=VBPF dir=in}
B 5 -132.5 77.5 -127.5 82.5 {name=VBPCF dir=in}
T {VDDI} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 85 0 0 0.2 0.2 {hcenter=true}
T {IN} -105 -66 0 0 0.2 0.2 {}
T {TPLATE} -105 -46 0 0 0.2 0.2 {}
T {VFB} -105 -26 0 0 0.2 0.2 {}
T {OUT} -105 -6 0 0 0.2 0.2 {}
T {VBNF} -105 14 0 0 0.2 0.2 {}
T {VBNCF} -105 34 0 0 0.2 0.2 {}
T {VBPF} -105 54 0 0 0.2 0.2 {}
T {VBPCF} -105 74 0 0 0.2 0.2 {}
T {GAIN} 105 -66 0 1 0.2 0.2 {}
T {F} 105 -46 0 1 0.2 0.2 {}
T {FOLD} 105 -26 0 1 0.2 0.2 {}
T {@symname} 0 10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
