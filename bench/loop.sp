loop: main loop gain by double injection at GAIN
.include $ROOT/circuit/csa_wires.spice
.include $ROOT/bench/fixture.inc
.param cdet=33p cline=10p vrail=1.4
.option num_threads=1

* MACRO, OPENED AT GAIN
* The top netlist is repeated here with the probe between the core's output and the
* follower's gate. Vprobe carries the voltage injection, Iprobe the current injection.
Xcore VSS VDDI IN OUT F GAINA FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF csa_core
Xfilter VSS VDDI IBIAS VBNC VBP VBPC VBNF VBNCF VBPF VBPCF csa_filter
Xshift VDD VSS F OUT DF VBO VBB csa_shift
Xservo VDD VSS OUT VREF F VBB csa_servo
Xout VDD VSS GAINB OUT A A DF VBO VBC VBB csa_out
Xbias VDD VSS VDDI IBIAS VBNC VBP VBPC VBO VBC VBB csa_bias
Xdecay VDD VSS F VFB VBB VBO csa_decay
Xtest VDD VSS TEST TEST_EN TPLATE csa_test
Xwires VSS IN GAINB FOLD A OUT csa_wires
Vprobe GAINB GAINA dc 0 ac 1
Iprobe 0 GAINB dc 0 ac 0

.include $ROOT/bench/quiescent.inc

.control
* VOLTAGE INJECTION
ac dec 40 100 10g
let va = v(gaina)
let vb = v(gainb)
set voltage_plot = $curplot

* CURRENT INJECTION
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g
let tv = -{$voltage_plot}.va/{$voltage_plot}.vb
let ti = i(vprobe)/(1 - i(vprobe))
let loopgain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
wrdata loop_gain.txt gain_db phase_deg
meas ac crossover when gain_db=0 fall=1
meas ac phase_x find phase_deg at=crossover
meas ac gain_10k find gain_db at=10k
meas ac gain_1m find gain_db at=1meg
let pm_deg = 180 + phase_x
let crossover_mhz = crossover/1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "loop_gain_1mhz_db = $&gain_1m"
echo "loop_gain_10khz_db = $&gain_10k"
.endc
.end
