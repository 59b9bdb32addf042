* Quiescent point shared by the testbenches. It moves the rail and VFB to the quiescent OUT
* found at full supply and leaves vq, offset and vdd_supply as variables for the deck's own
* control block, which must come after this include.
.control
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
let vdd_supply = v(vdd)
set vdd_supply = "$&vdd_supply"
.endc
