power: quiescent power from a settled transient
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1
.save v(out) v(vdd) v(rail) v(vfb) i(vdd)

.include $ROOT/bench/quiescent.inc

.control
* SETTLED TRANSIENT
* The operating point alone can fall back to a transient one silently, so the supply
* current is averaged over a transient that starts from it.
tran 10n 20u 0 20n
meas tran idd avg i(vdd) from=10u to=20u
meas tran vout_end find v(out) at=20u
let drift = abs(vout_end - $vq)
if drift > 2e-3
  echo "OUT drifted during the power run"
  quit 1
end
let quiescent_mw = -idd*$vdd_supply*1e3
let supply_ma = -idd*1e3
echo "quiescent_mw = $&quiescent_mw"
echo "supply_ma = $&supply_ma"
.endc
.end
