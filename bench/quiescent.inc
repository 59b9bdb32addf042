* Quiescent point shared by the testbenches. It checks that the servo has brought OUT to the
* rail, which it holds through VREF, and leaves vq and vdd_supply as variables for the deck's
* own control block, which must come after this include. The check allows 25 mV, because
* under mismatch the servo's input offset moves OUT by a few mV; the board testbench holds
* the nominal level to 5 mV.
.control
* Vector values live in their own plot, so values that cross analyses are kept as variables.
op
let vq = v(out)
set vq = "$&vq"
let level_error = abs(v(out) - v(rail))
if level_error > 25e-3
  echo "quiescent OUT is not at the rail"
  quit 1
end
let vfb_pin = v(vfb)
echo "vq = $vq"
let level_error_mv = level_error*1e3
echo "level_error_mv = $&level_error_mv"
echo "vfb = $&vfb_pin"
let vdd_supply = v(vdd)
set vdd_supply = "$&vdd_supply"
.endc
