pulse: charge gain, rise, decay and full-scale step
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1

* SETTLING PROBE
* The full-scale charge is sized from the 100 fC step read through a 30 ns low-pass, which
* takes the ringing at a small detector out of its peak, and the full-scale step is read
* through the same probe so that both carry the same small ballistic deficit. The probe
* loads nothing.
Esettle SETTLE_IN 0 OUT 0 1
Rsettle SETTLE_IN SETTLE 1k
Csettle SETTLE 0 30p
.save v(out) v(settle) v(in) v(vdd) v(rail) v(vfb) @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]

.include $ROOT/bench/quiescent.inc

.control
* 100 FC STEP
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
tran 0.2n 41u 0 2n
meas tran base_s find v(out) at=0.99u
meas tran low_s min v(out) from=1u to=5u
meas tran tlow_s min_at v(out) from=1u to=5u
meas tran settled_s min v(settle) from=1u to=5u
set tlow_s = "$&tlow_s"
let step_s = base_s - low_s
let settled_gain = (base_s - settled_s)/100e-15
wrdata pulse_small.txt v(out)
let lvl10 = base_s - 0.1*step_s
let lvl90 = base_s - 0.9*step_s
let lvle = base_s - step_s/exp(1)
meas tran t10_s when v(out)=lvl10 fall=1 from=1u
meas tran t90_s when v(out)=lvl90 fall=1 from=1u
meas tran te_s when v(out)=lvle rise=1 from=$tlow_s
let gain = step_s/100e-15
let gain_mv_fc = step_s*1e3/100
let rise_small_ns = (t90_s - t10_s)*1e9
let decay_small_us = (te_s - tlow_s)*1e6

* FULL-SCALE STEP
let qv = 0.8/settled_gain/1p
set qv = "$&qv"
let settled_mv_fc = settled_gain*1e-12
set settled_mv_fc = "$&settled_mv_fc"
set gain_mv_fc = "$&gain_mv_fc"
set rise_small_ns = "$&rise_small_ns"
set decay_small_us = "$&decay_small_us"
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $qv ]
tran 0.2n 81u 0 2n
meas tran base_f find v(out) at=0.99u
meas tran low_f min v(out) from=1u to=5u
meas tran settled_f min v(settle) from=1u to=5u
meas tran tlow_f min_at v(out) from=1u to=5u
set tlow_f = "$&tlow_f"
let step_f = base_f - low_f
wrdata pulse_full.txt v(out)
let lvl10 = base_f - 0.1*step_f
let lvl90 = base_f - 0.9*step_f
let lvle = base_f - step_f/exp(1)
meas tran t10_f when v(out)=lvl10 fall=1 from=1u
meas tran t90_f when v(out)=lvl90 fall=1 from=1u
meas tran te_f when v(out)=lvle rise=1 from=$tlow_f
meas tran if_base find @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] at=0.99u
meas tran if_low find @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] at=$tlow_f
meas tran rail_f find v(rail) at=0.99u
let fullscale_error_pct = abs(base_f - settled_f - 0.8)/0.8*100
let rise_full_ns = (t90_f - t10_f)*1e9
let decay_full_us = (te_f - tlow_f)*1e6
let follower_change_pct = abs(if_low - if_base)/if_base*100
let load_ma = (rail_f - low_f)/100*1e3
let charge_fs_fc = $qv*1000

* FIGURES
let rise_ns = $rise_small_ns
if rise_full_ns > $rise_small_ns
  let rise_ns = rise_full_ns
end
echo "gain_mv_fc = $gain_mv_fc"
echo "rise_ns = $&rise_ns"
echo "rise_small_ns = $rise_small_ns"
echo "rise_full_ns = $&rise_full_ns"
echo "decay_small_us = $decay_small_us"
echo "decay_full_us = $&decay_full_us"
echo "fullscale_error_pct = $&fullscale_error_pct"
echo "step_full_v = $&step_f"
echo "charge_fs_fc = $&charge_fs_fc"
echo "settled_mv_fc = $settled_mv_fc"
echo "load_ma = $&load_ma"
echo "follower_change_pct = $&follower_change_pct"
.endc
.end
