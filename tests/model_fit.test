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

test half-frequency-never {a magnitude that never halves fails} -body {
    fit::half_frequency {1e3 1e4 1e5} {1.0 0.9 0.8}
} -returnCodes error -match glob -result {*never falls*}

test half-frequency-zero {a sweep that starts at zero fails} -body {
    fit::half_frequency {1e3 1e4 1e5} {0.0 0.0 0.0}
} -returnCodes error -match glob -result {*starts at zero*}

# CROSSOVER
test unity-integrator {an integrator with Cf/Cin = 1/40 crosses at GBW/40} -body {
    set unity [fit::unity_frequency 10e6 0.0 1.0 1e-12 0.0 40e-12]
    near $unity [expr {2.0 * acos(-1) * 10e6 * 40.0}] 1e-6
} -result 1

test unity-stage-gain {halving the stage gain doubles the unity-gain frequency} -body {
    set full [fit::unity_frequency 10e6 0.0 1.0 1e-12 0.0 40e-12]
    set half [fit::unity_frequency 10e6 0.0 0.5 1e-12 0.0 40e-12]
    near [expr {$half / $full}] 2.0 1e-6
} -result 1

test unity-no-feedback {a loop with no feedback capacitance fails} -body {
    fit::unity_frequency 10e6 0.0 1.0 0.0 0.0 40e-12
} -returnCodes error -match glob -result {*positive crossover*}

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
