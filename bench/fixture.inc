* Shared testbench fixture around the macro. Each deck places the macro itself, sets cdet,
* cline, vfb_offset and vrail, and drives the sources below from its own control block.

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS 100u

* DETECTOR AND CHARGE INJECTION
Cdet IN VSS {cdet}
Cinj IN INJ 1p
Rinj INJ QSRC 50
Vcharge QSRC 0 0

* LINE LOAD
Cline OUT VSS {cline}
Rline OUT RAIL 100
Vrail RAIL 0 {vrail}

* DECAY BIAS
Vfb VFB 0 {vrail - vfb_offset}

* TEST PORT
Rtest TEST TSRC 50
Vtest TSRC 0 0
Rtesten TEST_EN ENSRC 50
Vtesten ENSRC 0 0
