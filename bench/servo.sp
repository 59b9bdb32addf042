servo: loop time constants, mode change and its step
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(vref) v(vdd) v(rail) v(vfb) v(xdut.xservo.fast)

* MODE HOLD
* For the fast-mode run the Schmitt inverter's output is held at VDD through 1 ohm, which
* overrides its small output devices. Otherwise the resistor draws a few fA.
Rhold xdut.xservo.fast HOLD 1e15
Vhold HOLD 0 {vdd}

.include $ROOT/bench/quiescent.inc

.control
* SLOW MODE
* A 2 mV step on VREF alone, inside the transconductor's linear range. T is the time OUT
* takes to cover 1 - 1/e of the step.
alter @vref[pwl] = [ 0 0 100u 0 101u 2m ]
tran 10u 15m 0 10u
meas tran base_slow find v(out) at=99u
let target = base_slow + 2m*(1 - 1/exp(1))
meas tran t63_slow when v(out)=target rise=1 from=101u
meas tran end_slow find v(out) at=15m
let t_slow_ms = (t63_slow - 101u)*1e3
let settled_slow = (end_slow - base_slow)/2m
set t_slow_ms = "$&t_slow_ms"
set settled_slow = "$&settled_slow"

* FAST MODE
alter rhold = 1
alter @vref[pwl] = [ 0 0 100u 0 101u 2m ]
tran 0.1u 600u 0 0.5u
meas tran fast_on min v(xdut.xservo.fast) from=0 to=600u
if fast_on < $vdd_supply/2
  echo "the timer left fast mode during the fast-mode run"
  quit 1
end
meas tran base_fast find v(out) at=99u
let target = base_fast + 2m*(1 - 1/exp(1))
meas tran t63_fast when v(out)=target rise=1 from=101u
meas tran peak_fast max v(out) from=101u to=600u
meas tran end_fast find v(out) at=600u
let t_fast_us = (t63_fast - 101u)*1e6
let overshoot_fast_pct = (peak_fast - end_fast)/2m*100
set t_fast_us = "$&t_fast_us"
set overshoot_fast_pct = "$&overshoot_fast_pct"

* POWER-UP
* The start-up ramp of the startup testbench. The mode change is where FAST falls through
* half of VDD, and its step is OUT 200 us later against OUT just before.
alter rhold = 1e15
alter @vref[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 10u $vdd_supply ]
alter @vrail[pwl] = [ 0 0 10u $vq ]
alter @ibias[pwl] = [ 0 0 10u 100u ]
tran 50n 3000u 0 1u uic
let half = $vdd_supply/2
meas tran t_change when v(xdut.xservo.fast)=half fall=1
let t_before = t_change - 10u
let t_after = t_change + 200u
meas tran out_before find v(out) at=t_before
meas tran out_after find v(out) at=t_after
let mode_change_ms = t_change*1e3
let mode_step_mv = (out_after - out_before)*1e3
let level_after_mv = (out_after - $vq)*1e3

echo "t_slow_ms = $t_slow_ms"
echo "settled_slow = $settled_slow"
echo "t_fast_us = $t_fast_us"
echo "overshoot_fast_pct = $overshoot_fast_pct"
echo "mode_change_ms = $&mode_change_ms"
echo "mode_step_mv = $&mode_step_mv"
echo "level_after_mv = $&level_after_mv"
.endc
.end
