package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root bench model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Points of the chain model at a known kf, threshold and slope factor, x from +0.1 to -1.1 V.
proc chain_points {k vt slope vsg kelvin} {
    set width [expr {2.0 * $slope * $fit::boltzmann_over_q * $kelvin}]
    set xs {}
    set currents {}
    for {set index 0} {$index <= 48} {incr index} {
        set x [expr {0.1 - 0.025 * $index}]
        lappend xs $x
        lappend currents [expr {$k * [fit::chain_shape $x [expr {$vsg - $vt}] $width]}]
    }
    return [list $xs $currents]
}

# Two sweeps of a stage with a known open-circuit level, output resistance and shifter into
# 100 ohm, the rail at vq and 0.1 V above, GAIN from gq + 0.6 V down to 0 V.
proc stage_sweeps {vq gq rout} {
    set gains {}
    set near {}
    set far {}
    set shifts {}
    for {set index 0} {$index <= 560} {incr index} {
        set gain [expr {$gq + 0.6 - 0.005 * $index}]
        set d [expr {$gain - $gq}]
        set open [expr {min(max($vq + 0.9 * $d + 0.02 * $d * $d, 0.1), $vq + 0.14)}]
        set v1 [expr {($open * 100.0 + $rout * $vq) / (100.0 + $rout)}]
        lappend gains $gain
        lappend near $v1
        lappend far [expr {($open * 100.0 + $rout * ($vq + 0.1)) / (100.0 + $rout)}]
        lappend shifts [expr {$v1 + 0.9 - 0.05 * ($v1 - $vq)}]
    }
    return [list $gains $near $shifts $far]
}

# Closed-loop map with OUT falling 0.25 V per uA from vq, current from -0.4 to 4 uA.
proc loop_map {vq slope} {
    set currents {}
    set outs {}
    for {set index 0} {$index <= 440} {incr index} {
        set current [expr {-0.4e-6 + 10e-9 * $index}]
        lappend currents $current
        lappend outs [expr {$vq - $slope * $current}]
    }
    return [list $currents $outs]
}

# Crossover of a model loop, found by bisection in frequency.
proc crossing {unity second constants} {
    set low 1e5
    set high 1e10
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[fit::cabs [fit::loop_gain $unity $second $constants $middle]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Loop constants with no direct fold path unless given.
proc loop_of {inverse stage feedback chain input {miller 0.0} {pole 1e30}} {
    dict create inverse_gain $inverse stage_gain $stage feedback_cap $feedback chain $chain \
        input_cap $input miller_cap $miller miller_pole $pole
}

# Runs the core fit on one case copied into a fresh folder as core_gain.txt.
proc core_fit {name} {
    set folder [makeDirectory core_fit]
    if {$name ne ""} {
        file copy -force [file join $::cases $name] [file join $folder core_gain.txt]
    }
    set model::folder $folder
    set code [catch {model::fit_core [dict create gain 2.35]} result]
    removeDirectory core_fit
    return [list $code $result]
}

# Runs the servo fit on one case copied into a fresh folder as servo_ac.txt.
proc servo_fit {name} {
    set folder [makeDirectory servo_fit]
    if {$name ne ""} {
        file copy -force [file join $::cases $name] [file join $folder servo_ac.txt]
    }
    set model::folder $folder
    set code [catch {
        fit::servo_constants {*}[model::fit_servo] 0.94
    } result]
    removeDirectory servo_fit
    return [list $code $result]
}

# A one-pole magnitude, low / sqrt(1 + (f/corner)^2), at 20 points a decade from start.
proc pole_points {low corner start decades} {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index <= 20 * $decades} {incr index} {
        set f [expr {$start * 10 ** ($index / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {$low / sqrt(1.0 + ($f / $corner) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# POLYNOMIAL
test polynomial-cubic {a cubic is recovered term by term} -body {
    set xs {}
    set ys {}
    for {set index 0} {$index < 20} {incr index} {
        set x [expr {-0.9 + 0.05 * $index}]
        lappend xs $x
        lappend ys [expr {1.0 + 2.0 * $x - 3.0 * $x * $x + 0.5 * $x ** 3}]
    }
    lmap c [fit::polynomial $xs $ys 3] expected {1.0 2.0 -3.0 0.5} {near $c $expected 1e-9}
} -result {1 1 1 1}

test polynomial-evaluate {evaluation takes the lowest power first} -body {
    fit::evaluate {1.0 -2.0 0.5} 2.0
} -result -1.0

test polynomial-too-few {fewer points than the order needs fail} -body {
    fit::polynomial {0 1 2} {0 1 4} 2
} -returnCodes error -match glob -result {*too few*}

test polynomial-unequal {abscissae and values of unequal length fail} -body {
    fit::polynomial {0 1 2 3 4} {0 1 4 9} 1
} -returnCodes error -match glob -result {*abscissae for*}

test polynomial-flat {equal abscissae fail} -body {
    fit::polynomial {1 1 1 1} {0 1 2 3} 1
} -returnCodes error -match glob -result {*equal*}

# DISCHARGE CHAIN
test chain-known {the chain fit recovers kf, threshold and slope factor} -body {
    lassign [chain_points 7.0e-8 1.05 1.4 1.98 300.15] xs currents
    lassign [fit::discharge_chain $xs $currents 1.98 300.15] k vt slope rms
    list [near $k 7.0e-8 0.01] [expr {abs($vt - 1.05) < 5e-3}] [expr {abs($slope - 1.4) < 0.06}] [expr {$rms < 0.1}]
} -result {1 1 1 1}

test chain-direction {a current from IN to F is positive when F is below IN} -body {
    lassign [chain_points 7.0e-8 1.05 1.4 1.98 300.15] xs currents
    list [expr {[lindex $currents 0] < 0}] [expr {[lindex $currents end] > 0}]
} -result {1 1}

test chain-reversed {a chain sweep with its sign swapped fails} -body {
    lassign [chain_points 7.0e-8 1.05 1.4 1.98 300.15] xs currents
    fit::discharge_chain $xs [lmap current $currents {expr {-$current}}] 1.98 300.15
} -returnCodes error -match glob -result {*no positive*}

test chain-dead {a chain with no current fails} -body {
    fit::discharge_chain {0.1 0 -0.1 -0.2 -0.3} {0 0 0 0 0} 1.98 300.15
} -returnCodes error -match glob -result {*no current*}

test chain-short {a chain sweep of four points fails} -body {
    fit::discharge_chain {0.1 0 -0.1 -0.2} {1e-9 0 -1e-9 -2e-9} 1.98 300.15
} -returnCodes error -match glob -result {*five or more*}

# LADDER
test ladder-resistive {with no node capacitance the chain is its DC conductance} -body {
    near [fit::cabs [fit::ladder_admittance 1.2e-7 0.0 1e6]] 1.2e-7 1e-9
} -result 1

test ladder-line {nine sections follow the uniform RC line, |Y21| R = 0.674 at wRC = 10} -body {
    set conductance 1e-7
    set omega [expr {2.0 * acos(-1) * 1e6}]
    set node [expr {10.0 * $conductance / $omega / 9.0}]
    near [expr {[fit::cabs [fit::ladder_admittance $conductance $node 1e6]] / $conductance}] 0.6741 0.02
} -result 1

test ladder-round-trip {the node capacitance found from a half frequency gives that half frequency} -body {
    set conductance 1.2e-7
    set node 30e-15
    set low 1e3
    set high 1e9
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[fit::cabs [fit::ladder_admittance $conductance $node $middle]] > $conductance / 2.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    near [fit::ladder_capacitance $conductance $low] $node 1e-4
} -result 1

test half-frequency-pole {a single pole falls to half at sqrt(3) times its corner} -body {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index <= 60} {incr index} {
        set f [expr {1e3 * 10 ** ($index / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {1.0 / sqrt(1.0 + ($f / 1e5) ** 2)}]
    }
    near [fit::half_frequency $frequencies $magnitudes] [expr {1e5 * sqrt(3.0)}] 0.01
} -result 1

test half-frequency-share {a single pole falls to 1/sqrt(2) at its corner} -body {
    set frequencies {}
    set magnitudes {}
    for {set index 0} {$index <= 60} {incr index} {
        set f [expr {1e3 * 10 ** ($index / 20.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {3.85 / sqrt(1.0 + ($f / 1e5) ** 2)}]
    }
    near [fit::half_frequency $frequencies $magnitudes [expr {sqrt(0.5)}]] 1e5 0.01
} -result 1

test half-frequency-never {a magnitude that never halves fails} -body {
    fit::half_frequency {1e3 1e4 1e5} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*never falls*}

test half-frequency-zero {a sweep that starts at zero fails} -body {
    fit::half_frequency {1e3 1e4 1e5} {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*starts at zero*}

# ONE POLE
test one-pole-known {the low value and time constant of an RC come back} -body {
    lassign [pole_points 10e6 [expr {1.0 / (2.0 * acos(-1) * 10e6 * 2e-12)}] 10 6] frequencies magnitudes
    lassign [fit::one_pole $frequencies $magnitudes] low time
    list [near $low 10e6 1e-3] [near $time 20e-6 0.01]
} -result {1 1}

test one-pole-corner {the time constant is 1/(2 pi) of the corner's period, not half of it} -body {
    lassign [pole_points 1.0 59.0 0.01 6] frequencies magnitudes
    near [lindex [fit::one_pole $frequencies $magnitudes] 1] [expr {1.0 / (2.0 * acos(-1) * 59.0)}] 0.01
} -result 1

test one-pole-late {a sweep that starts within a decade of its corner fails} -body {
    lassign [pole_points 1.0 59.0 10.0 3] frequencies magnitudes
    fit::one_pole $frequencies $magnitudes
} -returnCodes error -match glob -result {*within a decade*}

test one-pole-flat {a response that never falls fails} -body {
    fit::one_pole {1 10 100 1000} {1.0 1.0 1.0 1.0}
} -returnCodes error -match glob -result {*never falls*}

test one-pole-garbled {a value that is not a number fails} -body {
    fit::one_pole {1 10 100 1000} {1.0 nan 0.5 0.1}
} -returnCodes error -match glob -result {*not a number*}

test one-pole-unpaired {a sweep with fewer magnitudes than frequencies fails} -body {
    fit::one_pole {1 10 100 1000} {1.0 0.9 0.5}
} -returnCodes error -match glob -result {*three or more*}

# OUTPUT LEVEL SERVO
# The model's closed loop for k = 500, tservo = 3 ms and track = 0.9: A = k/track, OUT/VREF
# at DC A/(1 + A), and a time constant of tservo track A/(1 + A).
test servo-known {k and tservo come back from the model's own closed loop} -body {
    set loop [expr {500.0 / 0.9}]
    set low [expr {$loop / (1.0 + $loop)}]
    set time [expr {3e-3 * 0.9 * $low}]
    lassign [fit::servo_constants 0.01 $low $time 0.9] gain integrator
    list [near $gain 500.0 1e-9] [near $integrator 3e-3 1e-9]
} -result {1 1}

test servo-track {the tracking divides the integrator's time, it does not multiply it} -body {
    lassign [fit::servo_constants 0.01 0.998 2e-3 0.5] gain integrator
    list [near $gain [expr {0.5 * 0.998 / 0.002}] 1e-9] [near $integrator [expr {2e-3 * (1.0 + 0.002 / 0.998) / 0.5}] 1e-9]
} -result {1 1}

test servo-unity {a servo that passes VREF exactly, of no finite gain, fails} -body {
    fit::servo_constants 0.01 1.0 2e-3 0.94
} -returnCodes error -match glob -result {*finite gain*}

test servo-garbled {a servo figure that is not a number fails} -body {
    fit::servo_constants 0.01 0.998 {} 0.94
} -returnCodes error -match glob -result {*not a number*}

test servo-table {the servo's constants come from its sweep} -body {
    lassign [servo_fit model_servo_ac.txt] code result
    lassign $result gain integrator
    set loop [expr {0.998 / 0.002}]
    list $code [near $gain [expr {$loop * 0.94}] 1e-4] \
        [near $integrator [expr {(1.0 + 1.0 / $loop) / (2.0 * acos(-1) * 59.0) / 0.94}] 0.01]
} -result {0 1 1}

test servo-high-start {a sweep that starts where the pole still droops fails} -body {
    fit::servo_constants 5.0 0.998 2e-3 0.94
} -returnCodes error -match glob -result {*starts too high*}

test servo-table-unity {a pure integrator's sweep shows no DC gain and fails} -body {
    servo_fit model_servo_ac_unity.txt
} -match glob -result {1 *starts too high*}

test servo-table-garbled {a garbled servo sweep fails} -body {
    lindex [servo_fit model_servo_ac_garbled.txt] 0
} -result 1

test servo-table-missing {a missing servo sweep fails} -body {
    servo_fit ""
} -match glob -result {1 *missing file*}

# CROSSOVER
test unity-integrator {an integrator with Cf/Cin = 1/40 crosses at GBW/40} -body {
    set unity [fit::unity_frequency 10e6 Inf [loop_of 0.0 1.0 1e-12 0.0 40e-12]]
    near $unity [expr {2.0 * acos(-1) * 10e6 * 40.0}] 1e-6
} -result 1

test unity-stage-gain {halving the stage gain doubles the unity-gain frequency} -body {
    set full [fit::unity_frequency 10e6 Inf [loop_of 0.0 1.0 1e-12 0.0 40e-12]]
    set half [fit::unity_frequency 10e6 Inf [loop_of 0.0 0.5 1e-12 0.0 40e-12]]
    near [expr {$half / $full}] 2.0 1e-6
} -result 1

test unity-no-feedback {a loop with no feedback capacitance fails} -body {
    fit::unity_frequency 10e6 Inf [loop_of 0.0 1.0 0.0 0.0 40e-12]
} -returnCodes error -match glob -result {*positive stage gain, feedback*}

# SECOND POLE
test margin-quadrant {the margin is 180 degrees plus the loop's phase} -body {
    near [fit::margin_deg {-1.0 -1.0}] 45.0 1e-9
} -result 1

test two-poles-known {an integrator and a pole at sqrt(3) times the crossover give 60 degrees} -body {
    set omega [expr {2.0 * acos(-1) * 10e6}]
    lassign [fit::two_poles 10e6 60.0 [loop_of 0.0 1.0 1e-12 0.0 40e-12]] unity second
    list [near $second [expr {$omega * sqrt(3.0)}] 1e-6] [near $unity [expr {$omega * 40.0 * sqrt(4.0 / 3.0)}] 1e-6]
} -result {1 1}

test two-poles-direction {less margin needs a lower second pole} -body {
    set high [lindex [fit::two_poles 10e6 70.0 [loop_of 0.0 1.0 1e-12 0.0 40e-12]] 1]
    set low [lindex [fit::two_poles 10e6 55.0 [loop_of 0.0 1.0 1e-12 0.0 40e-12]] 1]
    expr {$low < $high}
} -result 1

test two-poles-round-trip {the fitted loop crosses at the crossover with the margin asked for} -body {
    set constants [loop_of 2.3e-4 0.997 1.05e-12 1.2e-7 41e-12 5.7e-12 1e9]
    lassign [fit::two_poles 15e6 65.0 $constants] unity second
    set loop [fit::loop_gain $unity $second $constants 15e6]
    list [near [fit::cabs $loop] 1.0 1e-6] [near [fit::margin_deg $loop] 65.0 1e-6]
} -result {1 1}

test miller-low {below its pole the fold path adds its capacitance to IN} -body {
    set plain [fit::loop_gain 4e9 1e15 [loop_of 0.0 1.0 1e-12 0.0 45e-12] 1e6]
    set miller [fit::loop_gain 4e9 1e15 [loop_of 0.0 1.0 1e-12 0.0 40e-12 5e-12 1e12] 1e6]
    near [fit::cabs $miller] [fit::cabs $plain] 1e-6
} -result 1

test miller-high {far above its pole the fold path drops out} -body {
    set plain [fit::loop_gain 4e9 1e15 [loop_of 0.0 1.0 1e-12 0.0 40e-12] 1e8]
    set miller [fit::loop_gain 4e9 1e15 [loop_of 0.0 1.0 1e-12 0.0 40e-12 5e-12 1e3] 1e8]
    near [fit::cabs $miller] [fit::cabs $plain] 1e-4
} -result 1

test loop-missing {a loop without its fold pole fails} -body {
    fit::unity_frequency 10e6 Inf [dict remove [loop_of 0.0 1.0 1e-12 0.0 40e-12] miller_pole]
} -returnCodes error -match glob -result {*no number for miller_pole*}

test loop-fit-known {the added capacitance on IN comes back from two crossovers and a margin} -body {
    set constants [loop_of 2.3e-4 0.997 1.05e-12 1.2e-7 [expr {42.7e-12 + 2.5e-12}] 5.7e-12 1e9]
    set small [dict replace $constants input_cap [expr {19.7e-12 + 2.5e-12}]]
    set c33 [crossing 4.2e9 3.9e8 $constants]
    set c10 [crossing 4.2e9 3.9e8 $small]
    set margin [fit::margin_deg [fit::loop_gain 4.2e9 3.9e8 $constants $c33]]
    lassign [fit::loop_fit $c33 $margin $c10 [dict replace $constants input_cap 42.7e-12] 19.7e-12] unity second extra
    list [near $unity 4.2e9 1e-5] [near $second 3.9e8 1e-5] [near $extra 2.5e-12 1e-4]
} -result {1 1 1}

test loop-fit-swapped {detectors given the wrong way round fail} -body {
    fit::loop_fit 28e6 65.0 15e6 [loop_of 2.3e-4 0.997 1.05e-12 1.2e-7 42.7e-12] 19.7e-12
} -returnCodes error -match glob -result {*small detector*}

test two-poles-too-much {a margin that one pole cannot reach fails} -body {
    fit::two_poles 10e6 95.0 [loop_of 0.0 1.0 1e-12 0.0 40e-12]
} -returnCodes error -match glob -result {*no second pole*}

test two-poles-none {a margin of zero fails} -body {
    fit::two_poles 10e6 0.0 [loop_of 0.0 1.0 1e-12 0.0 40e-12]
} -returnCodes error -match glob -result {*no second pole*}

# OUTPUT STAGE
test stage-known {the stage fit recovers level, resistance, shifter and limits} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    lassign [fit::output_stage $gains $near $shifts $far 1.45 0.1 2.35 0.8] \
        coefficients rout rms range shift track low high
    list [near $rout 2.0 1e-6] [near [lindex $coefficients 0] 1.45 1e-9] \
        [near [lindex $coefficients 1] 0.9 1e-6] [near [lindex $coefficients 2] 0.02 1e-4] \
        [expr {$rms < 1e-9}] [near $shift 0.9 1e-9] [near $track 0.95 1e-9] \
        [near $low [expr {(10.0 + 2.0 * 1.45) / 102.0}] 1e-9] \
        [near $high [expr {(159.0 + 2.0 * 1.45) / 102.0}] 1e-9] \
        [expr {[lindex $range 0] < -0.9 && [lindex $range 1] > 0.0}]
} -result {1 1 1 1 1 1 1 1 1 1}

test stage-order {a sweep run upward gives the same range and limits} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    set down [fit::output_stage $gains $near $shifts $far 1.45 0.1 2.35 0.8]
    set up [fit::output_stage [lreverse $gains] [lreverse $near] [lreverse $shifts] [lreverse $far] 1.45 0.1 2.35 0.8]
    list [expr {[lindex $down 3] eq [lindex $up 3]}] [lrange $down 6 7] [lrange $up 6 7] [near [lindex $up 1] 2.0 1e-6]
} -match glob -result {1 * * 1} -cleanup {
    unset -nocomplain gains near shifts far down up
}

test stage-limits-both {the lowest and highest OUT come back in both sweep orders} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    set down [lrange [fit::output_stage $gains $near $shifts $far 1.45 0.1 2.35 0.8] 6 7]
    set up [lrange [fit::output_stage [lreverse $gains] [lreverse $near] [lreverse $shifts] [lreverse $far] 1.45 0.1 2.35 0.8] 6 7]
    expr {$down eq $up && [lindex $down 0] < [lindex $down 1]}
} -result 1

test stage-rail-swapped {a second rail below the first gives a negative resistance and fails} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    fit::output_stage $gains $near $shifts $far 1.45 -0.1 2.35 0.8
} -returnCodes error -match glob -result {*negative output resistance*}

test stage-short {a sweep that misses most of the swing fails} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    fit::output_stage [lrange $gains 0 115] [lrange $near 0 115] [lrange $shifts 0 115] [lrange $far 0 115] 1.45 0.1 2.35 0.8
} -returnCodes error -match glob -result {*covers only*}

test stage-unpaired {sweeps of unequal length fail} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    fit::output_stage $gains $near $shifts [lrange $far 1 end] 1.45 0.1 2.35 0.8
} -returnCodes error -match glob -result {*do not pair*}

test stage-garbled {a value that is not a number fails} -body {
    lassign [stage_sweeps 1.45 2.35 2.0] gains near shifts far
    fit::output_stage $gains [lreplace $near 200 200 1.2x] $shifts $far 1.45 0.1 2.35 0.8
} -returnCodes error -match glob -result {*not a number*}

test stage-missing {a missing sweep file fails} -body {
    set folder [makeDirectory stage_fit]
    set model::folder $folder
    set code [catch {model::fit_stage [dict create vq 1.45 gain 2.35]} result]
    removeDirectory stage_fit
    list $code [string match {*missing file*} $result]
} -result {1 1}

test common-range-both {the overlap of two ranges is the same in either order} -body {
    list [fit::common_range {-1.0 0.1} {-0.9 0.2}] [fit::common_range {-0.9 0.2} {-1.0 0.1}]
} -result {{-0.9 0.1} {-0.9 0.1}}

test common-range-none {ranges that do not overlap fail} -body {
    fit::common_range {-1.0 -0.5} {-0.4 0.2}
} -returnCodes error -match glob -result {*do not overlap*}

# CLOSED-LOOP LEVELS
test levels-known {the currents of the first, middle and last level come back} -body {
    lassign [loop_map 1.45 2.5e5] currents outs
    set chosen [fit::level_currents $currents $outs 1.45 0.8 25]
    list [llength $chosen] [near [lindex $chosen 0] -0.2e-6 1e-6] [near [lindex $chosen 12] 1.6e-6 1e-6] \
        [near [lindex $chosen end] 3.4e-6 1e-6]
} -result {25 1 1 1}

test levels-order {a map swept downward gives the same currents} -body {
    lassign [loop_map 1.45 2.5e5] currents outs
    set up [fit::level_currents $currents $outs 1.45 0.8 25]
    set down [fit::level_currents [lreverse $currents] [lreverse $outs] 1.45 0.8 25]
    expr {max(abs([lindex $up 0] - [lindex $down 0]), abs([lindex $up end] - [lindex $down end])) < 1e-15}
} -result 1

test levels-first-crossing {where the map crosses a level twice the first crossing is taken} -body {
    set currents {0.0 1e-6 2e-6 3e-6 4e-6}
    set outs {1.50 1.40 1.30 1.40 1.20}
    near [lindex [fit::level_currents $currents $outs 1.45 0.05 2] 1] 1.5e-6 1e-9
} -result 1

test levels-rising {a map in which OUT rises with the current fails} -body {
    lassign [loop_map 1.45 -2.5e5] currents outs
    fit::level_currents $currents $outs 1.45 0.8 25
} -returnCodes error -match glob -result {*never reaches*}

test levels-garbled {a value that is not a number fails} -body {
    lassign [loop_map 1.45 2.5e5] currents outs
    fit::level_currents $currents [lreplace $outs 10 10 nan] 1.45 0.8 25
} -returnCodes error -match glob -result {*not a number*}

test levels-unpaired {a map with fewer currents than levels fails} -body {
    lassign [loop_map 1.45 2.5e5] currents outs
    fit::level_currents [lrange $currents 1 end] $outs 1.45 0.8 25
} -returnCodes error -match glob -result {*two or more points*}

test levels-missing {a missing map file fails} -body {
    set folder [makeDirectory level_map]
    set model::folder $folder
    set code [catch {model::level_currents [dict create vq 1.45]} result]
    removeDirectory level_map
    list $code [string match {*missing file*} $result]
} -result {1 1}

# INPUT DEVICE
test input-known {the slope of an exponential current comes back} -body {
    set xs {}
    set currents {}
    for {set index -20} {$index <= 20} {incr index} {
        set x [expr {1e-3 * $index}]
        lappend xs $x
        lappend currents [expr {-2e-3 * (exp(-$x / 0.034) - 1.0)}]
    }
    near [fit::exponential_slope $xs $currents] 0.034 1e-3
} -result 1

test input-rising {a current that grows faster than the exponential that falls fails} -body {
    set xs {}
    set currents {}
    for {set index -20} {$index <= 20} {incr index} {
        set x [expr {1e-3 * $index}]
        lappend xs $x
        lappend currents [expr {2e-3 * (exp($x / 0.034) - 1.0)}]
    }
    fit::exponential_slope $xs $currents
} -returnCodes error -match glob -result {*grows faster*}

test input-linear {a straight line shows no curvature and fails} -body {
    fit::exponential_slope {-3 -2 -1 0 1 2 3} {3 2 1 0 -1 -2 -3}
} -returnCodes error -match glob -result {*no curvature*}

test input-garbled {a value that is not a number fails} -body {
    fit::exponential_slope {-3 -2 -1 0 1 2 3} {3 2 1 x -1 -2 -3}
} -returnCodes error -match glob -result {*not a number*}

# DECK VALUES
test number-suffixes {scale suffixes are read, mega apart from milli} -body {
    lmap text {33p 1p 10f 1e-12 1meg 1m 2.5k 1pF} expected {33e-12 1e-12 10e-15 1e-12 1e6 1e-3 2.5e3 1e-12} {
        near [fit::spice_number $text] $expected 1e-12
    }
} -result {1 1 1 1 1 1 1 1}

test number-garbled {an expression or a stray letter is not a number} -body {
    lmap text {{{cdet}} 1e 2x {}} {catch {fit::spice_number $text}}
} -result {1 1 1 1}

test parameter-known {a parameter is read from its .param line} -body {
    set text "title\nCdet IN VSS {cdet}\n.param cdet=33p cline=10p vrail=1.7\n.end"
    list [near [fit::deck_parameter $text cdet] 33e-12 1e-12] [near [fit::deck_parameter $text cline] 10e-12 1e-12]
} -result {1 1}

test parameter-missing {a parameter the deck does not set fails} -body {
    fit::deck_parameter "title\n.param cline=10p\n.end" cdet
} -returnCodes error -match glob -result {*0 times*}

test parameter-twice {a parameter set twice fails} -body {
    fit::deck_parameter "title\n.param cdet=33p\n.param cdet=10p\n.end" cdet
} -returnCodes error -match glob -result {*2 times*}

test element-known {an element's value is its fourth field} -body {
    near [fit::element_value "* fixture\nCinj IN INJ 1p\nRinj INJ QSRC 50" Cinj] 1e-12 1e-12
} -result 1

test element-expression {an element set by an expression fails} -body {
    fit::element_value "Cdet IN VSS {cdet}" Cdet
} -returnCodes error -match glob -result {*not a SPICE number*}

test element-missing {a missing element fails} -body {
    fit::element_value "Rinj INJ QSRC 50" Cinj
} -returnCodes error -match glob -result {*0 times*}

# AGREEMENT
test worst-error-first {the larger error is taken when it comes first} -body {
    near [fit::worst_error_pct {0.97 1.01} {1.0 1.0}] 3.0 1e-9
} -result 1

test worst-error-second {the larger error is taken when it comes second} -body {
    near [fit::worst_error_pct {1.01 0.97} {1.0 1.0}] 3.0 1e-9
} -result 1

test worst-error-relative {the error is relative to the transistor value} -body {
    near [fit::worst_error_pct {0.99} {0.9}] 10.0 1e-9
} -result 1

test worst-error-unpaired {unpaired figures fail} -body {
    fit::worst_error_pct {1.0 1.0} {1.0}
} -returnCodes error -match glob -result {*do not pair*}

test worst-error-zero {a zero transistor figure fails} -body {
    fit::worst_error_pct {1.0} {0.0}
} -returnCodes error -match glob -result {*zero*}

# CORE FIT FROM A TABLE
test core-known {the inverse gain and fold ratio come back from a sweep} -body {
    lassign [core_fit model_core_gain.txt] code result
    lassign $result inverse rms range fold
    list $code [near [lindex $inverse 0] 2e-4 1e-5] [near [lindex $inverse 1] -1e-4 1e-4] \
        [near [lindex $inverse 2] 3e-4 1e-4] [expr {$rms < 1e-3}] \
        [near [lindex $fold 0] 5e-3 1e-6] [near [lindex $fold 1] -2e-3 1e-6]
} -result {0 1 1 1 1 1 1}

test core-garbled {a garbled value in the core sweep fails} -body {
    lindex [core_fit model_core_gain_garbled.txt] 0
} -result 1

test core-dead {a core gain under one fails} -body {
    core_fit model_core_gain_dead.txt
} -match glob -result {1 *gain of 0.8*}

test core-short {a core sweep too short for the fit fails} -body {
    core_fit model_core_gain_short.txt
} -match glob -result {1 *too few*}

test core-missing {a missing core sweep fails} -body {
    core_fit ""
} -match glob -result {1 *missing file*}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
