core_stray: stray capacitance from IN to TPLATE against Ctest, core alone
Xcore VSS VDDI IN OUT F GAIN FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF csa_core
.param ctest_w=11.26 ctest_l=11.26 $ must equal the Ctest units in csa_core
.option num_threads=1

* PORTS AT THEIR QUIESCENT LEVELS
Vdd VDD 0 {vdd}
Vddi VDDI 0 {vdd}
Vss VSS 0 0
Vin IN 0 2.4
Vf F 0 2.4
Vout OUT 0 1.45
Vgain GAIN 0 2.35
Vfold FOLD 0 0.9
Vtplate TPLATE 0 0 ac 1
Vvfb VFB 0 0.4
Vbnf VBNF 0 1.6
Vbncf VBNCF 0 2.2
Vbpf VBPF 0 {vdd - 1.3}
Vbpcf VBPCF 0 {vdd - 1.65}

* Ctest comes from the kit's corner parameters, never from the netlist, so every
* capacitance between the two nets beyond the four units counts as stray.
.csparam ctest={4*sw_cap_mim_ca*(ctest_w+sw_cap_mim_dw*1e6)*(ctest_l+sw_cap_mim_dw*1e6)}

.control
* With every other port at AC ground, the current into IN measures the coupling alone.
ac lin 1 100k 100k
let cmeas = imag(i(vin))/(2*pi*100e3)
if cmeas < 0.5*ctest
  echo "IN to TPLATE capacitance is under half of Ctest: units missing or not joined"
  quit 1
end

* FIGURES
let stray_ff = (cmeas - ctest)*1e15
let stray_pct = (cmeas/ctest - 1)*100
let ctest_pf = ctest*1e12
echo "ctest_pf = $&ctest_pf"
echo "stray_ff = $&stray_ff"
echo "stray_pct = $&stray_pct"
.endc
.end
