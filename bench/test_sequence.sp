test_sequence: power-up, enable and test-step timing of the production test
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.param ctest_w=11.26 ctest_l=11.26 $ must equal the Ctest units in csa_core
.option num_threads=1 reltol=1e-4
.save v(out) v(vdd) v(rail) v(vfb)

.csparam ctest={4*sw_cap_mim_ca*(ctest_w+sw_cap_mim_dw*1e6)*(ctest_l+sw_cap_mim_dw*1e6)}
.csparam mim_ca={sw_cap_mim_ca}
.csparam mim_dw={sw_cap_mim_dw}
.csparam vsupply={vdd}

* SCHEDULE
* The baseline is averaged over the microsecond before the step, and the peak is looked for
* in the two microseconds after it.
.csparam t_enable=1u
.csparam t_base=60u
.csparam t_test=61u
.csparam t_peak=63u
.csparam t_power=8m

* SETTLING BAND
* 10 uV is 0.1 % of the test step, so what is left of the enable spike or of the power-up
* approach cannot move the reading by more than that.
.csparam band=10u

.include $ROOT/bench/quiescent.inc

.control
* Every analysis opens a new plot and hides the vectors of the last one, so values that
* cross an analysis are kept in variables or in the .csparam constants above. A string
* variable holds only six digits, too few for the band, so the quiescent OUT is read from
* its own plot.
set quiescent_plot = $curplot

* ENABLE AND STEP
let t_enable_end = t_enable + 1n
let t_test_end = t_test + 1n
alter @vtesten[pwl] = [ 0 0 $&t_enable 0 $&t_enable_end $&vsupply ]
alter @vtest[pwl] = [ 0 0 $&t_test 0 $&t_test_end 10m ]
tran 1n $&t_peak 0 2n

* LEVELS
let unset = 1e30
let base_enable = unset
let base = unset
let high = unset
let low = unset
let low_test = unset
let t_low_test = unset
let t_before_enable = t_enable - 10n
let t_base_end = t_test - 10n
meas tran base_enable find v(out) at=$&t_before_enable
meas tran base avg v(out) from=$&t_base to=$&t_base_end
meas tran high max v(out) from=$&t_enable to=$&t_base
meas tran low min v(out) from=$&t_enable to=$&t_base
meas tran low_test min v(out) from=$&t_test to=$&t_peak
meas tran t_low_test min_at v(out) from=$&t_test to=$&t_peak
let missing = 0
if base_enable = unset
  let missing = missing + 1
end
if base = unset
  let missing = missing + 1
end
if high = unset
  let missing = missing + 1
end
if low = unset
  let missing = missing + 1
end
if low_test = unset
  let missing = missing + 1
end
if t_low_test = unset
  let missing = missing + 1
end
if missing > 0
  echo "an enable or step measure failed"
  quit 1
end

* OUT must start and end the enable window at one level, or the settling times have no
* reference.
if abs(base_enable - base) > band
  echo "OUT was not settled before the enable edge"
  quit 1
end
let distance = abs(v(out) - base)
let distance_end = unset
meas tran distance_end find distance at=$&t_base
if distance_end = unset
  echo "the end of the enable window was not found"
  quit 1
end
if distance_end > band
  echo "the enable spike had not settled at the baseline window"
  quit 1
end

* SPIKE
* A spike that stays inside a band has settled at the edge itself.
let spike_high_mv = (high - base)*1e3
let spike_low_mv = (base - low)*1e3
let spike_largest = high - base
if base - low > spike_largest
  let spike_largest = base - low
end
let spike_band = 10*band
let enable_spike_ns = 0
if spike_largest > spike_band
  let t_spike = unset
  meas tran t_spike when distance=$&spike_band cross=last from=$&t_enable to=$&t_base
  if t_spike = unset
    echo "the 0.1 mV crossing of the enable spike was not found"
    quit 1
  end
  let enable_spike_ns = (t_spike - t_enable)*1e9
end

* TAIL
* A small tail that decays with the feedback time constant follows the fast part of the
* spike. It is looked for from 1 us after the edge on.
let t_tail = t_enable + 1u
if enable_spike_ns > 1000
  echo "the fast part of the enable spike lasts beyond 1 us"
  quit 1
end
let tail_high = unset
let tail_low = unset
meas tran tail_high max v(out) from=$&t_tail to=$&t_base
meas tran tail_low min v(out) from=$&t_tail to=$&t_base
if tail_high = unset
  echo "the enable tail measure failed"
  quit 1
end
if tail_low = unset
  echo "the enable tail measure failed"
  quit 1
end
let enable_tail_uv = (tail_high - base)*1e6
if base - tail_low > tail_high - base
  let enable_tail_uv = (tail_low - base)*1e6
end

* SETTLING
let enable_settle_us = 0
if spike_largest > band
  let t_settle = unset
  meas tran t_settle when distance=$&band cross=last from=$&t_enable to=$&t_base
  if t_settle = unset
    echo "the 10 uV crossing of the enable spike was not found"
    quit 1
  end
  let enable_settle_us = (t_settle - t_enable)*1e6
end

* TEST STEP
* A peak at the end of its window means the step is still falling or has the wrong sign.
let step_test = base - low_test
if step_test < 1m
  echo "test step too small"
  quit 1
end
let peak_ns = (t_low_test - t_test)*1e9
if t_low_test > t_peak - 100n
  echo "the test step has no peak inside its window"
  quit 1
end
let test_mv_fc = step_test*1e3/(ctest*10m*1e15)
let step_mv = step_test*1e3
let ctest_pf = ctest*1e12
let mim_ca_ff_um2 = mim_ca*1e15
let mim_dw_um = mim_dw*1e6

set spike_high_mv = "$&spike_high_mv"
set spike_low_mv = "$&spike_low_mv"
set enable_spike_ns = "$&enable_spike_ns"
set enable_tail_uv = "$&enable_tail_uv"
set enable_settle_us = "$&enable_settle_us"
set step_mv = "$&step_mv"
set peak_ns = "$&peak_ns"
set test_mv_fc = "$&test_mv_fc"
set ctest_pf = "$&ctest_pf"
set mim_ca_ff_um2 = "$&mim_ca_ff_um2"
set mim_dw_um = "$&mim_dw_um"

* POWER-UP
* VDD, the rail and the bias current ramp from zero over 10 us with TEST_EN low.
alter @vtesten[pwl] = [ 0 0 1 0 ]
alter @vtest[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 10u $vdd_supply ]
alter @vrail[pwl] = [ 0 0 10u $vq ]
alter @ibias[pwl] = [ 0 0 10u 100u ]
tran 50n $&t_power 0 1u uic

let unset = 1e30
let out_end = unset
let out_final = {$quiescent_plot}.v(out)
meas tran out_end find v(out) at=$&t_power
if out_end = unset
  echo "the end of the power-up run was not found"
  quit 1
end
if abs(out_end - out_final) > band/2
  echo "OUT did not settle within the power-up run"
  quit 1
end

* OUT starts at 0 V, so it always crosses the band at least once.
let distance = abs(v(out) - out_final)
let t_powered = unset
meas tran t_powered when distance=$&band cross=last
if t_powered = unset
  echo "the power-up crossing was not found"
  quit 1
end
let powerup_settle_ms = t_powered*1e3

* FIGURES
echo "quiescent_out_v = $vq"
echo "mim_ca_ff_um2 = $mim_ca_ff_um2"
echo "mim_dw_um = $mim_dw_um"
echo "ctest_pf = $ctest_pf"
echo "powerup_settle_ms = $&powerup_settle_ms"
echo "spike_high_mv = $spike_high_mv"
echo "spike_low_mv = $spike_low_mv"
echo "enable_spike_ns = $enable_spike_ns"
echo "enable_tail_uv = $enable_tail_uv"
echo "enable_settle_us = $enable_settle_us"
echo "step_mv = $step_mv"
echo "peak_ns = $peak_ns"
echo "test_mv_fc = $test_mv_fc"
.endc
.end
