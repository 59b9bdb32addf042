overload: recovery after five times the full-scale charge
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(in) v(vdd) v(rail) v(vfb)

.include $ROOT/bench/quiescent.inc

.control
* FULL-SCALE CHARGE
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
tran 0.2n 5u 0 2n
meas tran base_n find v(out) at=0.99u
meas tran low_n min v(out) from=1u to=5u
let qv = 0.8/((base_n - low_n)/100e-15)/1p
set qv = "$&qv"

* RECOVERY
* Time from the charge until OUT is back within 10 mV of its quiescent level, for a
* full-scale charge and for five times that.
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $qv ]
tran 1n 400u 0 20n
meas tran base_f find v(out) at=0.99u
let level = base_f - 10m
meas tran back_f when v(out)=level rise=1 from=1.01u
let recovery_full_us = (back_f - 1u)*1e6
set recovery_full_us = "$&recovery_full_us"

let amplitude = 5*$qv
set amplitude = "$&amplitude"
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $amplitude ]
tran 1n 400u 0 20n
meas tran base_o find v(out) at=0.99u
meas tran low_o min v(out) from=1u to=20u
let level = base_o - 10m
meas tran back_o when v(out)=level rise=1 from=1.01u
let recovery_overload_us = (back_o - 1u)*1e6
let clip_v = low_o

echo "recovery_full_us = $recovery_full_us"
echo "recovery_overload_us = $&recovery_overload_us"
echo "clip_v = $&clip_v"
.endc
.end
