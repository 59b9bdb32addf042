board: every board voltage fixed once for all corners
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
.save v(out) v(settle) v(vref) v(vfb) @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id]

* DETECTOR LEAKAGE
Ileak 0 IN dc 0

.control
* The board holds VDD at the corner's value, ties VREF and the rail to 1.35 V or 1.45 V,
* filters VDDI and leaves VFB open. Nothing follows the die.
set worst_level = 0
set worst_error = 0
set worst_follower = 0
set longest = 0
set shortest = 1e3
set lowest_vfb = 10
set vrefs = ( 1.35 1.45 1.35 )
set leaks = ( 0 0 1n )
foreach run 1 2 3
  set vref = $vrefs[$run]
  set leak = $leaks[$run]
  alter vrail = $vref
  alter ileak dc = $leak
  op
  let level = abs(v(out) - v(vref))*1e3
  if level > $worst_level
    set worst_level = "$&level"
  end
  let vfb_open = v(vfb)
  echo "vfb_open_$run = $&vfb_open"

  if vfb_open < $lowest_vfb
    set lowest_vfb = "$&vfb_open"
  end

* SETTLED 100 FC STEP
  alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
  tran 0.2n 41u 0 2n
  meas tran base_s find v(out) at=0.99u
      meas tran low_s min v(out) from=1u to=5u
  meas tran tlow_s min_at v(out) from=1u to=5u
  meas tran settled_s min v(settle) from=1u to=5u
  set tlow_s = "$&tlow_s"
  let lvle = base_s - (base_s - low_s)/exp(1)
  meas tran te_s when v(out)=lvle rise=1 from=$tlow_s
  let decay_small = (te_s - tlow_s)*1e6
  let qv = 0.8/((base_s - settled_s)/100e-15)/1p
  set qv = "$&qv"
  set decay_small = "$&decay_small"

* FULL-SCALE STEP
  alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $qv ]
  tran 0.2n 81u 0 2n
  meas tran base_f find v(out) at=0.99u
  meas tran low_f min v(out) from=1u to=5u
  meas tran settled_f min v(settle) from=1u to=5u
  meas tran tlow_f min_at v(out) from=1u to=5u
  set tlow_f = "$&tlow_f"
  let lvle = base_f - (base_f - low_f)/exp(1)
  meas tran te_f when v(out)=lvle rise=1 from=$tlow_f
  meas tran if_base find @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] at=0.99u
  meas tran if_low find @m.xdut.xout.xmf.msky130_fd_pr__nfet_g5v0d10v5[id] at=$tlow_f
  let decay_full = (te_f - tlow_f)*1e6
  let error = abs(base_f - settled_f - 0.8)/0.8*100
  let follower = abs(if_low - if_base)/if_base*100
  echo "decay_small_$run = $decay_small"
  echo "decay_full_$run = $&decay_full"
  echo "fullscale_error_$run = $&error"
  if error > $worst_error
    set worst_error = "$&error"
  end
  if follower > $worst_follower
    set worst_follower = "$&follower"
  end
  foreach decay $decay_small $&decay_full
    if $decay > $longest
      set longest = $decay
    end
    if $decay < $shortest
      set shortest = $decay
    end
  end
end
echo "vfb_open_v = $lowest_vfb"
echo "level_error_mv = $worst_level"
echo "fullscale_error_pct = $worst_error"
echo "follower_change_pct = $worst_follower"
echo "decay_longest_us = $longest"
echo "decay_shortest_us = $shortest"
.endc
.end
