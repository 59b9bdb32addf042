headroom: DC levels and saturation margins of the signal path
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa
.param cdet=33p cline=10p vfb_offset=1.05 vrail=1.5

* DETECTOR LEAKAGE
* A DC current into IN moves OUT to the 0.8 V-low point for the second set of margins.
Ileak 0 IN dc 0
.option num_threads=1

.include $ROOT/bench/quiescent.inc

.control
* Margin is VDS - VDSAT of every device that carries the signal, in volts.
let vlow = $vq - 0.8
set vlow = "$&vlow"
foreach point 0 1
  if $point > 0
* Bisection on the leakage current, by count, as in the output-loop testbench.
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

  let input = v(vdd) - v(xdut.fold) - @m.xdut.xcore.xm1a.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let sink = v(xdut.fold) - v(xdut.xcore.src) - @m.xdut.xcore.xmsink.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let cascode_n = v(xdut.gain) - v(xdut.fold) - @m.xdut.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let cascode_p = v(xdut.xcore.loadd) - v(xdut.gain) - @m.xdut.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let load = v(vdd) - v(xdut.xcore.loadd) - @m.xdut.xcore.xmla.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let source = v(vdd) - v(xdut.df) - @m.xdut.xout.xi1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let follower = v(xdut.df) - v(out) - @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let shifter = v(vdd) - v(xdut.f) - @m.xdut.xshift.xps.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let worst = input
  foreach name sink cascode_n cascode_p load source follower shifter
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
