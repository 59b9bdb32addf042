* Shared testbench fixture around the macro. Each deck places the macro itself, sets cdet,
* cline and vrail, and drives the sources below from its own control block.

* SUPPLIES AND BIAS
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS 100u

* INPUT-BRANCH SUPPLY FILTER
* Two board sections of 20 ohm and 4.7 uF from VDD. Vddi carries no voltage and is there to
* put ripple on the pin alone.
Rsupply1 VDD SUPPLY1 20
Csupply1 SUPPLY1 0 4.7u
Rsupply2 SUPPLY1 SUPPLY2 20
Csupply2 SUPPLY2 0 4.7u
Vddi VDDI SUPPLY2 0

* DETECTOR AND CHARGE INJECTION
Cdet IN VSS {cdet}
Cinj IN INJ 1p
Rinj INJ QSRC 50
Vcharge QSRC 0 0

* LINE LOAD
* The board ties VREF to the line's rail and leaves VFB open. Vref carries no voltage and is
* there to offset the rail from VREF.
Cline OUT VSS {cline}
Rline OUT RAIL 100
Vrail RAIL 0 {vrail}
Vref REFSRC RAIL 0
Rref VREF REFSRC 1k

* TEST PORT
Rtest TEST TSRC 50
Vtest TSRC 0 0
Rtesten TEST_EN ENSRC 50
Vtesten ENSRC 0 0
