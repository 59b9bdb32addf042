headroom: DC levels and saturation margins of the signal path
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4

* SATURATION PROBES
* The core is simulated as extracted, where its devices lose their schematic names, so
* each core device on the signal path is copied by a probe of its own geometry outside the
* macro, whose terminals follow the core's nets through VCVS. The probes load nothing.
* Their sizes must follow csa_core.
Einput_d INPUT_D 0 xdut.fold 0 1
Einput_g INPUT_G 0 in 0 1
Einput_s INPUT_S 0 vddi 0 1
Xinput INPUT_D INPUT_G INPUT_S INPUT_S sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=0.5 nf=50 AD=145 AS=150.8 PD=1014 PS=1055
Esink_d SINK_D 0 xdut.fold 0 1
Esink_g SINK_G 0 xdut.vbnf 0 1
Esink_s SINK_S 0 xdut.xcore.src 0 1
Xsink SINK_D SINK_G SINK_S 0 sky130_fd_pr__nfet_g5v0d10v5 W=640 L=2 nf=32 AD=92.8 AS=98.6 PD=649.3 PS=689.9
Ecasn_d CASN_D 0 xdut.gain 0 1
Ecasn_g CASN_G 0 xdut.vbncf 0 1
Ecasn_s CASN_S 0 xdut.fold 0 1
Xcasn CASN_D CASN_G CASN_S 0 sky130_fd_pr__nfet_g5v0d10v5 W=400 L=2 nf=20 AD=58 AS=63.8 PD=405.8 PS=446.4
Ecasp_d CASP_D 0 xdut.gain 0 1
Ecasp_g CASP_G 0 xdut.vbpcf 0 1
Ecasp_s CASP_S 0 xdut.xcore.loadd 0 1
Ecasp_b CASP_B 0 vddi 0 1
Xcasp CASP_D CASP_G CASP_S CASP_B sky130_fd_pr__pfet_g5v0d10v5 W=500 L=1 nf=25 AD=75.4 AS=75.4 PD=527.5 PS=527.5
Eload_d LOAD_D 0 xdut.xcore.loadd 0 1
Eload_g LOAD_G 0 xdut.vbpf 0 1
Eload_s LOAD_S 0 vddi 0 1
Xload LOAD_D LOAD_G LOAD_S LOAD_S sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=8 nf=50 AD=145 AS=150.8 PD=1014 PS=1055

* DETECTOR LEAKAGE
* A DC current into IN moves OUT to the 0.8 V-low point for the second set of margins.
Ileak 0 IN dc 0

* SERVO HOLD
* The output-level servo integrates OUT - VREF, so at DC it would take back any shift of OUT.
* For the 0.8 V-low point its capacitor node is held at its quiescent level, as it stays
* during a pulse. The hold is open at the quiescent point.
Rhold xdut.xservo.trim HOLD 1e15
Vhold HOLD 0 0
.option num_threads=1

.include $ROOT/bench/quiescent.inc

.control
let trim_level = v(xdut.xservo.trim)
set trim_level = "$&trim_level"
* Margin is VDS - VDSAT of every device that carries the signal, in volts.
let vlow = $vq - 0.8
set vlow = "$&vlow"
foreach point 0 1
  if $point > 0
* Bisection on the leakage current, by count, as in the output-loop testbench.
    alter vhold = $trim_level
    alter rhold = 1
    set lo = 0
    set hi = 1e-6
    set count = 0
    while $count < 30
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alter ileak dc = $mid
      op
      let vo = v(out)
      if vo > $vlow
        set lo = $mid
      else
        set hi = $mid
      end
      let next = $count + 1
      set count = "$&next"
    end
    let miss = abs(vo - $vlow)
    if miss > 5e-3
      echo "low point not reached"
      quit 1
    end
  else
    op
    let in_v = v(in)
    let shift_v = v(xdut.f) - v(out)
    let gain_v = v(xdut.gain)
    let fold_v = v(xdut.fold)
    echo "in_v = $&in_v"
    echo "shift_v = $&shift_v"
    echo "gain_v = $&gain_v"
    echo "fold_v = $&fold_v"
  end

  let input = v(vddi) - v(xdut.fold) - @m.xinput.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let sink = v(xdut.fold) - v(xdut.xcore.src) - @m.xsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let cascode_n = v(xdut.gain) - v(xdut.fold) - @m.xcasn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let cascode_p = v(xdut.xcore.loadd) - v(xdut.gain) - @m.xcasp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let load = v(vddi) - v(xdut.xcore.loadd) - @m.xload.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let source = v(vdd) - v(xdut.df) - @m.xdut.xout.xi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let follower = v(xdut.df) - v(out) - @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let shifter = v(vdd) - v(xdut.xshift.fs) - @m.xdut.xshift.xpf.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let shifter_cascode = v(xdut.xshift.fs) - v(xdut.f) - @m.xdut.xshift.xpfc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let trim = v(xdut.xservo.ts) - v(xdut.xservo.td) - @m.xdut.xservo.xpt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let trim_cascode = v(xdut.xservo.td) - v(xdut.f) - @m.xdut.xservo.xptc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = input
  foreach name sink cascode_n cascode_p load source follower shifter shifter_cascode trim trim_cascode
    if $name < worst
      let worst = $name
    end
  end
  if $point > 0
    echo "low_cascode_n_v = $&cascode_n"
    echo "low_cascode_p_v = $&cascode_p"
    echo "low_load_v = $&load"
    echo "low_sink_v = $&sink"
    echo "low_follower_v = $&follower"
    set worst_low = "$&worst"
  else
    echo "cascode_n_v = $&cascode_n"
    echo "cascode_p_v = $&cascode_p"
    echo "load_v = $&load"
    echo "sink_v = $&sink"
    echo "source_v = $&source"
    echo "shifter_v = $&shifter"
    echo "shifter_cascode_v = $&shifter_cascode"
    echo "trim_v = $&trim"
    echo "trim_cascode_v = $&trim_cascode"
    set worst_quiescent = "$&worst"
  end
end

let margin_v = $worst_quiescent
if $worst_low < $worst_quiescent
  let margin_v = $worst_low
end
echo "margin_v = $&margin_v"

* SUPPLY AND TEMPERATURE
* Quiescent OUT with the rail and VFB left where they are. The temperature step is taken
* from -40 to 85 C at this corner's process and supply.
alter ileak dc = 0
alter rhold = 1e15
let vdd_high = $vdd_supply + 0.05
set vdd_high = "$&vdd_high"
let vdd_low = $vdd_supply - 0.05
set vdd_low = "$&vdd_low"
alter vdd = $vdd_high
op
let out_high = v(out)
set out_high = "$&out_high"
alter vdd = $vdd_low
op
let out_low = v(out)
set out_low = "$&out_low"
alter vdd = $vdd_supply
option temp=85
op
let out_hot = v(out)
set out_hot = "$&out_hot"
option temp=-40
op
let out_cold = v(out)
let out_supply_v_per_v = ($out_high - $out_low)/0.1
let out_temp_mv_per_c = ($out_hot - out_cold)/125*1000
echo "out_supply_v_per_v = $&out_supply_v_per_v"
echo "out_temp_mv_per_c = $&out_temp_mv_per_c"
.endc
.end
