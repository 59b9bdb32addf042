psrr: output-referred supply rejection at 100 kHz
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa
.param cdet=33p cline=10p vfb_offset=2.1 vrail=1.7
.option num_threads=1

.control
* QUIESCENT POINT
* Vector values live in their own plot, so values that cross analyses are kept as variables.
op
let offset = v(rail) - v(vfb)
set offset = "$&offset"
let vq = v(out)
set vq = "$&vq"
set moved = 1
set pass = 0
while $pass < 3
  alter vrail = $vq
  alter vfb = $vq - $offset
  op
  let moved = abs(v(out) - $vq)
  set moved = "$&moved"
  let vq = v(out)
  set vq = "$&vq"
  let next = $pass + 1
  set pass = "$&next"
  if $moved < 1e-3
    break
  end
end
if $moved >= 1e-3
  echo "quiescent OUT did not settle"
  quit 1
end
let vfb_pin = $vq - $offset
echo "vq = $vq"
echo "vfb = $&vfb_pin"

* SUPPLY RIPPLE
alter vdd ac = 1
ac dec 20 1k 10meg
let rejection = -db(v(out)/v(vdd))
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
echo "psrr_db = $&psrr_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
.endc
.end
