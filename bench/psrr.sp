psrr: output-referred supply rejection at 100 kHz
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1

.include $ROOT/bench/quiescent.inc

.control
* RIPPLE ON VDD
* VDDI sees the ripple through its board network, as on a board.
alter vdd ac = 1
ac dec 20 1k 10meg
let rejection = -db(v(out)/v(vdd))
let network = v(vddi)/v(vdd)
let through_board = v(out)
set board_plot = $curplot
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg

* RIPPLE ON THE VDDI PIN ALONE
alter vdd ac = 0
alter vddi ac = 1
ac dec 20 1k 10meg
let rejection_vddi = -db(v(out)/v(vddi))
meas ac psrr_vddi_db find rejection_vddi at=100k

* RIPPLE ON THE VDD PIN ALONE
* The board run less what reached OUT through VDDI, by superposition.
let vdd_alone = {$board_plot}.through_board - {$board_plot}.network*v(out)
let rejection_vdd = -db(vdd_alone)
meas ac psrr_vdd_pin_db find rejection_vdd at=100k
let filter = -db({$board_plot}.network)
meas ac board_filter_db find filter at=100k
.endc
.end
