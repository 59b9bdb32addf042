rail: full-scale step against the line's rail offset
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(vdd) v(rail) v(vfb)

.include $ROOT/bench/quiescent.inc

.control
* NOMINAL GAIN
* The full-scale charge comes from the gain with the rail at the quiescent OUT, as in pulse.
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 0.1 ]
tran 0.2n 5u 0 2n
meas tran base_n find v(out) at=0.99u
meas tran low_n min v(out) from=1u to=5u
let qv = 0.8/((base_n - low_n)/100e-15)/1p
set qv = "$&qv"

* RAIL SWEEP
* VREF stays at the nominal rail, so only the line's rail moves. The held range is the run
* of offsets around zero where the error stays within 1 %; 9 and -9 mark an edge not found
* yet.
set deltas = ( -0.1 -0.075 -0.05 -0.025 0 0.05 0.1 0.15 0.2 )
set start = 9
set lowest = 9
set highest = -9
set stopped = 0
foreach delta $deltas
  let rail = $vq + $delta
  alter vrail = $&rail
  let offset = 0 - $delta
  alter vref = $&offset
  alter @vcharge[pwl] = [ 0 0 1u 0 1.001u $qv ]
  tran 0.2n 5u 0 2n
  meas tran base_r find v(out) at=0.99u
  meas tran low_r min v(out) from=1u to=5u
  let error = abs(base_r - low_r - 0.8)/0.8*100
  let shift = base_r - $vq
  echo "offset $delta V: error $&error %, quiescent OUT moved $&shift V"
  if error <= 1
    if $start > 8
      set start = $delta
    end
    if $delta >= 0
      if $stopped < 1
        set highest = $delta
        if $lowest > 8
          set lowest = $start
        end
      end
    end
  else
    if $delta < 0
      set start = 9
    else
      set stopped = 1
    end
  end
end
if $lowest > 8
  echo "full-scale step misses at the nominal rail"
  quit 1
end
echo "rail_low_v = $lowest"
echo "rail_high_v = $highest"
.endc
.end
