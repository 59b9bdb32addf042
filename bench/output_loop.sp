output_loop: local loop gain of the output stage by double injection at A
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1

* MACRO, OPENED AT A
* The top netlist is repeated here with the probe between the node that MC and IB drive
* and the shunt's gate. Vprobe carries the voltage injection, Iprobe the current injection.
Xcore VSS VDDI IN OUT F GAIN FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF csa_core
Xfilter VSS VDDI IBIAS VBNC VBP VBPC VBNF VBNCF VBPF VBPCF csa_filter
Xshift VDD VSS F OUT DF VBO VBB csa_shift
Xservo VDD VSS OUT VREF F VBB csa_servo
Xout VDD VSS GAIN OUT A AG DF VBO VBC VBB csa_out
Xbias VDD VSS VDDI IBIAS VBNC VBP VBPC VBO VBC VBB csa_bias
Xdecay VDD VSS F VFB VBB VBO csa_decay
Xtest VDD VSS TEST TEST_EN TPLATE csa_test
Xwires VSS IN GAIN FOLD A OUT csa_wires
Vprobe AG A dc 0 ac 1
Iprobe 0 AG dc 0 ac 0

* DETECTOR LEAKAGE
* A DC current into IN moves OUT to the 0.8 V-low point for the second measurement.
Ileak 0 IN dc 0

* SERVO HOLD
* The output-level servo integrates OUT - VREF, so at DC it would take back any shift of OUT.
* For the 0.8 V-low point its capacitor node is held at its quiescent level, as it stays
* during a pulse. The hold is open at the quiescent point.
Rhold xservo.trim HOLD 1e15
Vhold HOLD 0 0

.include $ROOT/bench/quiescent.inc

.control
let trim_level = v(xservo.trim)
set trim_level = "$&trim_level"
* QUIESCENT POINT AND 0.8 V-LOW POINT
let vlow = $vq - 0.8
set vlow = "$&vlow"
foreach point 0 1
  if $point > 0
* Bisection on a leakage current into IN, by count, until OUT sits 0.8 V below its quiescent level.
    alter vhold = $trim_level
    alter rhold = 1
    set lo = 0
    set hi = 2e-6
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
    let load_ma = (v(rail) - vo)/100*1e3
    echo "load_low_ma = $&load_ma"
  end
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1k 10g
  let va = v(a)
  let vb = v(ag)
  set voltage_plot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1k 10g
  let tv = -{$voltage_plot}.va/{$voltage_plot}.vb
  let ti = i(vprobe)/(1 - i(vprobe))
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac crossover when gain_db=0 fall=1
  meas ac phase_x find phase_deg at=crossover
  let pm = 180 + phase_x
  let fc = crossover/1e6
  if $point > 0
    echo "pm_low_deg = $&pm"
    echo "crossover_low_mhz = $&fc"
    set pm_low = "$&pm"
  else
    echo "pm_quiescent_deg = $&pm"
    echo "crossover_quiescent_mhz = $&fc"
    set pm_quiescent = "$&pm"
  end
end

let pm_deg = $pm_quiescent
if $pm_low < $pm_quiescent
  let pm_deg = $pm_low
end
echo "pm_deg = $&pm_deg"
.endc
.end
