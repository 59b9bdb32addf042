linearity: step against charge from 0 to full scale
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(in) v(vdd) v(rail) v(vfb)

.include $ROOT/bench/quiescent.inc

.control
* A failed meas leaves its name unset in a fresh tran plot, so every measure is preset to
* an impossible level and the run stops when one is still there.
set sentinel = 1e9

* 100 FC STEP
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
tran 0.2n 6u 0 2n
let base_s = $sentinel
let low_s = $sentinel
meas tran base_s find v(out) at=0.99u
meas tran low_s min v(out) from=1u to=5u
if base_s >= $sentinel | low_s >= $sentinel
  echo "100 fC step not measured"
  quit 1
end
let step_s = base_s - low_s
if step_s <= 0
  echo "no step for 100 fC"
  quit 1
end
let gain = step_s/100e-15
let gain_mv_fc = step_s*1e3/100
let qv = 0.8/gain/1p
set qv = "$&qv"
echo "gain_mv_fc = $&gain_mv_fc"

* CHARGE SWEEP
* Eleven charges, 0 to full scale, each from its own operating point.
let charge_fs_fc = $qv*1000
echo "charge_fs_fc = $&charge_fs_fc"
set points = 10
set index = 0
echo "charge_fc step_v" > linearity.txt
while $index <= $points
  let amplitude = $qv*$index/$points
  set amplitude = "$&amplitude"
  alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $amplitude ]
  tran 0.2n 6u 0 2n
  let base = $sentinel
  let low = $sentinel
  meas tran base find v(out) at=0.99u
  meas tran low min v(out) from=1u to=5u
  if base >= $sentinel | low >= $sentinel
    echo "step $index of $points not measured"
    quit 1
  end
  let step = base - low
  let charge_fc = $amplitude*1000
  echo "$&charge_fc $&step" >> linearity.txt
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
