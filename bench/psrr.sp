psrr: output-referred supply rejection at 100 kHz
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa
.param cdet=33p cline=10p vfb_offset=1.05 vrail=1.7
.option num_threads=1

.include $ROOT/bench/quiescent.inc

.control
* SUPPLY RIPPLE
alter vdd ac = 1
ac dec 20 1k 10meg
let rejection = -db(v(out)/v(vdd))
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
