* Quiescent point shared by the testbenches. It checks that OUT sits at the rail, which the
* servo holds through VREF, and leaves vq and vdd_supply as variables for the deck's own
* control block, which must come after this include.
.control
* Vector values live in their own plot, so values that cross analyses are kept as variables.
op
let vq = v(out)
set vq = "$&vq"
let level_error = abs(v(out) - v(rail))
if level_error > 5e-3
  echo "quiescent OUT is not at the rail"
  quit 1
end
let vfb_pin = v(vfb)
echo "vq = $vq"
echo "vfb = $&vfb_pin"
let vdd_supply = v(vdd)
set vdd_supply = "$&vdd_supply"
.endc
