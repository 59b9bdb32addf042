board_train: overload and pulse-train recovery with every board voltage fixed
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.35
.option num_threads=1

* SETTLING PROBE
* The full-scale charge is sized from the 100 fC step read through a 30 ns low-pass, which
* takes the ringing at a small detector out of its peak, and the full-scale step is read
* through the same probe so that both carry the same small ballistic deficit. The probe
* loads nothing.
Esettle SETTLE_IN 0 OUT 0 1
Rsettle SETTLE_IN SETTLE 1k
Csettle SETTLE 0 30p
.save v(out) v(settle) v(vref)

.control
* FULL-SCALE CHARGE
* Sized from the settled 100 fC step at the upper VREF, as in pulse.
alter vrail = 1.45
op
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
tran 0.2n 5u 0 2n
meas tran base_s find v(out) at=0.99u
meas tran settled_s min v(settle) from=1u to=5u
let qv = 0.8/((base_s - settled_s)/100e-15)/1p
set qv = "$&qv"

* OVERLOAD
* 8 pC, ten times full scale, at the lower VREF. Recovery ends when OUT stays within 10 mV
* of VREF.
alter vrail = 1.35
op
alter @vcharge[pwl] = [ 0 0 10u 0 10.001u 8 ]
tran 5n 1500u 0 50n
let distance = abs(v(out) - v(vref))
meas tran t_back when distance=0.01 cross=last
let recovery_us = (t_back - 10u)*1e6
set recovery_us = "$&recovery_us"
meas tran miss_end find distance at=1500u
if miss_end > 0.01
  echo "OUT did not recover within the overload run"
  quit 1
end

* PULSE TRAIN
* Full-scale charges at 10 kHz for 6 ms, three slow-mode servo time constants, at the upper
* VREF. The shift is the baseline just before the last charge against the one before the
* first.
alter vrail = 1.45
op
set pulses = 60
set points = ( 0 0 )
set index = 0
while $index < $pulses
  let start = 20u + 100u*$index
  let before = $index*$qv
  let edge = start + 1n
  let after = ($index + 1)*$qv
  set points = ( $points $&start $&before $&edge $&after )
  let next = $index + 1
  set index = "$&next"
end
let stop = 100u*$pulses + 100u
let final = $pulses*$qv
set points = ( $points $&stop $&final )
let last = 100u*$pulses - 81u
set last = "$&last"
set stop = "$&stop"
alter @vcharge[pwl] = [ $points ]
tran 10n $stop 0 100n
meas tran base_last find v(out) at=$last
meas tran base_first find v(out) at=19u
let train_shift_signed_mv = (base_last - base_first)*1e3
let train_shift_mv = abs(train_shift_signed_mv)

echo "overload_recovery_us = $recovery_us"
echo "train_shift_mv = $&train_shift_mv"
echo "train_shift_signed_mv = $&train_shift_signed_mv"
.endc
.end
