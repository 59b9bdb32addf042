ENC bench, CR-RC 1 us shaping, 33 pF detector
.include $ROOT/bench/fixture.inc
Xdut VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS csa
.include $ROOT/circuit/csa.spice
.include $ROOT/circuit/csa_wires.spice

.param cdet=33p cline=10p vrail=1.4

.option num_threads=1
* Sparse 1.3 is forced because KLU returns wrong .noise results.
.option sparse

.include $ROOT/bench/quiescent.inc

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
set numdgt=10

* OUTPUT NOISE
* The trailing 1 on the noise line makes ngspice keep every device and every noise
* source. Without sqrnoise a negative density turns into NaN and the total reads low,
* so densities are written in V^2/Hz where the sign stays visible.
alter vcharge acmag = 1
noise v(out) vcharge dec 20 10 1g 1
* The spectra sit in the plot before the integrated totals.
setplot previous
wrdata noise_density.txt all

* CHARGE STEP
* The save list comes only here because any save list drops the per-device noise.
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u 1m ]
save out qsrc
tran 2n 20u
let charge = @cinj[capacitance] * (v(qsrc) - v(qsrc)[0])
wrdata charge_step.txt v(out) charge
.endc
.end
