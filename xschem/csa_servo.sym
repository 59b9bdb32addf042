v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path csa_servo.sym]]/../circuit/csa_servo.spice])"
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
B 5 -132.5 -62.5 -127.5 -57.5 {name=OUT dir=in}
B 5 -132.5 -42.5 -127.5 -37.5 {name=VREF dir=in}
B 5 127.5 -62.5 132.5 -57.5 {name=F dir=out}
B 5 -132.5 -22.5 -127.5 -17.5 {name=VBB dir=in}
T {VDD} 0 -77 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 -15 0 0 0.2 0.2 {hcenter=true}
T {OUT} -105 -66 0 0 0.2 0.2 {}
T {VREF} -105 -46 0 0 0.2 0.2 {}
T {VBB} -105 -26 0 0 0.2 0.2 {}
T {F} 105 -66 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
