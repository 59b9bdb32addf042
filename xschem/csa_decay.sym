v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_decay.sym]]/../circuit/csa_decay.spice])"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 0 {}
L 4 -110 0 110 0 {}
L 4 -110 -80 -110 0 {}
L 4 0 -100 0 -80 {}
L 4 0 0 0 20 {}
L 4 -130 -60 -110 -60 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 110 -60 130 -60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=VSS dir=inout}
B 5 -132.5 -62.5 -127.5 -57.5 {name=F dir=in}
B 5 127.5 -62.5 132.5 -57.5 {name=VFB dir=out}
B 5 -132.5 -42.5 -127.5 -37.5 {name=VBB dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VBO dir=in}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 -15 0 0 0.2 0.2 {hcenter=true}
T {F} -105 -66 0 0 0.2 0.2 {}
T {VBB} -105 -46 0 0 0.2 0.2 {}
T {VBO} -105 -26 0 0 0.2 0.2 {}
T {VFB} 105 -66 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
