test_mode: test-pulse gain against direct charge gain
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.param ctest_w=11.26 ctest_l=11.26 $ must equal the Ctest units in csa_core
.option num_threads=1 reltol=1e-4
.save v(out) v(vdd) v(rail) v(vfb)

* Ctest is computed from the kit's corner parameters, never taken from the circuit, so a
* wrong unit or a stray on TPLATE shows up as an error.
.csparam ctest={4*sw_cap_mim_ca*(ctest_w+sw_cap_mim_dw*1e6)*(ctest_l+sw_cap_mim_dw*1e6)}
.csparam vsupply={vdd}

* SCHEDULE
* The enable glitch carries no net charge, and the direct step is given 75 us (about seven
* decay constants) to die away before the test step.
.csparam t_enable=1u
.csparam t_charge=10u
.csparam t_test=85u
.csparam t_stop=89u

.include $ROOT/bench/quiescent.inc

.control
* Every analysis opens a new plot and hides the vectors of the last one, so values that
* cross an analysis are kept in variables or in the .csparam constants above.

* STIMULUS
let t_enable_end = t_enable + 1n
let t_charge_end = t_charge + 1n
let t_test_end = t_test + 1n
alter @vtesten[pwl] = [ 0 0 $&t_enable 0 $&t_enable_end $&vsupply ]
alter @vcharge[pwl] = [ 0 0 $&t_charge 0 $&t_charge_end 10m ]
alter @vtest[pwl] = [ 0 0 $&t_test 0 $&t_test_end 10m ]
tran 1n $&t_stop 0 2n

* STEPS
let unset = 1e30
let base_charge = unset
let low_charge = unset
let base_test = unset
let low_test = unset
let t_base_charge = t_charge - 10n
let t_peak_charge = t_charge + 3u
let t_base_test = t_test - 10n
meas tran base_charge find v(out) at=$&t_base_charge
meas tran low_charge min v(out) from=$&t_charge to=$&t_peak_charge
meas tran base_test find v(out) at=$&t_base_test
meas tran low_test min v(out) from=$&t_test to=$&t_stop
let missing = 0
if base_charge = unset
  let missing = missing + 1
end
if low_charge = unset
  let missing = missing + 1
end
if base_test = unset
  let missing = missing + 1
end
if low_test = unset
  let missing = missing + 1
end
if missing > 0
  echo "a step measure failed"
  quit 1
end

* A 10 fC step must move OUT by several millivolts. Anything under 1 mV means a dead or
* inverted channel, and the ratio of two such steps would mean nothing.
let step_charge = base_charge - low_charge
let step_test = base_test - low_test
if step_charge < 1m
  echo "direct step too small"
  quit 1
end
if step_test < 1m
  echo "test step too small"
  quit 1
end

* FIGURES
let direct_mv_fc = step_charge*1e3/(1p*10m*1e15)
let test_mv_fc = step_test*1e3/(ctest*10m*1e15)
let error_pct = abs(test_mv_fc/direct_mv_fc - 1)*100
let ctest_pf = ctest*1e12
echo "quiescent_out_v = $vq"
echo "ctest_pf = $&ctest_pf"
echo "direct_mv_fc = $&direct_mv_fc"
echo "test_mv_fc = $&test_mv_fc"
echo "error_pct = $&error_pct"
.endc
.end
