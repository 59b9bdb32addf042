startup: settling after a 10 us supply ramp
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(vdd) v(rail) v(vfb)

.include $ROOT/bench/quiescent.inc

.control
* RAMPED SUPPLY
* VDD, the rail and the bias current all ramp from zero over 10 us, the rail to the
* quiescent OUT found above.
alter @vdd[pwl] = [ 0 0 10u $vdd_supply ]
alter @vrail[pwl] = [ 0 0 10u $vq ]
alter @ibias[pwl] = [ 0 0 10u 100u ]
tran 50n 5000u 0 1u uic
meas tran vout_end find v(out) at=5000u
let miss = abs(vout_end - $vq)
if miss > 0.01
  echo "OUT did not settle within the run"
  quit 1
end
* OUT starts at 0 V, so its distance from the final level always crosses 10 mV at least once.
let distance = abs(v(out) - $vq)
meas tran t_last when distance=0.01 cross=last
let settle_us = t_last*1e6
echo "settle_us = $&settle_us"
.endc
.end
