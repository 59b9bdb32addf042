v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_filter.sym]]/../circuit/csa_filter.spice])"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 20 {}
L 4 -110 20 110 20 {}
L 4 -110 -80 -110 20 {}
L 4 0 -100 0 -80 {}
L 4 0 20 0 40 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 -130 0 -110 0 {}
L 4 110 -60 130 -60 {}
L 4 110 -40 130 -40 {}
L 4 110 -20 130 -20 {}
L 4 110 0 130 0 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDI dir=inout}
B 5 -132.5 -62.5 -127.5 -57.5 {name=VBN dir=in}
B 5 -132.5 -42.5 -127.5 -37.5 {name=VBNC dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VBP dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=VBPC dir=in}
B 5 127.5 -62.5 132.5 -57.5 {name=VBNF dir=out}
B 5 127.5 -42.5 132.5 -37.5 {name=VBNCF dir=out}
B 5 127.5 -22.5 132.5 -17.5 {name=VBPF dir=out}
B 5 127.5 -2.5 132.5 2.5 {name=VBPCF dir=out}
T {VDDI} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 5 0 0 0.2 0.2 {hcenter=true}
T {VBN} -105 -66 0 0 0.2 0.2 {}
T {VBNC} -105 -46 0 0 0.2 0.2 {}
T {VBP} -105 -26 0 0 0.2 0.2 {}
T {VBPC} -105 -6 0 0 0.2 0.2 {}
T {VBNF} 105 -66 0 1 0.2 0.2 {}
T {VBNCF} 105 -46 0 1 0.2 0.2 {}
T {VBPF} 105 -26 0 1 0.2 0.2 {}
T {VBPCF} 105 -6 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
