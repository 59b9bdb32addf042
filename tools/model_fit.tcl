namespace eval fit {
    variable segments 9                  ;# drawn segments of the discharge chain
    variable boltzmann_over_q 8.617333262e-5
}

# LINEAR ALGEBRA
# Gaussian elimination with partial pivoting on a square system given as a list of rows.
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "singular system in a least-squares fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# POLYNOMIAL
# Least squares in powers of x, lowest first. The normal equations are solved on the
# abscissa centred and scaled to -1..1, and the result expanded back into powers of x.
proc fit::polynomial {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] abscissae for [llength $ys] values"
    }
    if {[llength $xs] < $order + 2} {
        error "[llength $xs] points are too few for order $order"
    }
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high == $low} {
        error "all abscissae are equal"
    }
    set centre [expr {($high + $low) / 2.0}]
    set scale [expr {($high - $low) / 2.0}]
    set size [expr {$order + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set powers {}
        set power 1.0
        for {set k 0} {$k < $size} {incr k} {
            lappend powers $power
            set power [expr {$power * ($x - $centre) / $scale}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $powers $i] * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }
    set scaled [solve $matrix $vector]

    set coefficients [lrepeat $size 0.0]
    for {set k 0} {$k < $size} {incr k} {
        set c [expr {[lindex $scaled $k] / $scale ** $k}]
        set binomial 1.0
        for {set j 0} {$j <= $k} {incr j} {
            if {$j > 0} {
                set binomial [expr {$binomial * ($k - $j + 1) / $j}]
            }
            lset coefficients $j [expr {[lindex $coefficients $j] + $c * $binomial * (-$centre) ** ($k - $j)}]
        }
    }
    return $coefficients
}

proc fit::evaluate {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

proc fit::rms_residual {coefficients xs ys} {
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ([evaluate $coefficients $x] - $y) ** 2}]
    }
    return [expr {sqrt($sum / [llength $xs])}]
}

# DISCHARGE CHAIN
# Forward-minus-reverse channel charge of the model, I = kf (q(us) - q(us + x)), with
# q(u) = (w ln(1 + e^(u/w)))^2 and w = 2 n kT/q. x is V(F) - V(IN).
proc fit::channel_charge {u width} {
    set ratio [expr {$u / $width}]
    if {$ratio > 40} {
        return [expr {$u * $u}]
    }
    return [expr {($width * log(1.0 + exp($ratio))) ** 2}]
}

proc fit::chain_shape {x source_overdrive width} {
    return [expr {[channel_charge $source_overdrive $width] - [channel_charge [expr {$source_overdrive + $x}] $width]}]
}

# For a given threshold and slope factor kf follows in closed form. Returns the summed
# squared error and kf.
proc fit::chain_error {xs currents vsg vt slope kelvin} {
    variable boltzmann_over_q
    set width [expr {2.0 * $slope * $boltzmann_over_q * $kelvin}]
    set overdrive [expr {$vsg - $vt}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs current $currents {
        set shape [chain_shape $x $overdrive $width]
        set sxy [expr {$sxy + $shape * $current}]
        set sxx [expr {$sxx + $shape * $shape}]
    }
    if {$sxx <= 0.0} {
        return [list Inf 0.0]
    }
    set k [expr {$sxy / $sxx}]
    set error 0.0
    foreach x $xs current $currents {
        set error [expr {$error + ($current - $k * [chain_shape $x $overdrive $width]) ** 2}]
    }
    return [list $error $k]
}

# Golden-section search of the threshold inside a grid of slope factors. Returns kf, vt,
# n and the RMS error in % of the largest current.
proc fit::discharge_chain {xs currents vsg kelvin} {
    if {[llength $xs] != [llength $currents] || [llength $xs] < 5} {
        error "the chain sweep needs five or more points with a current each"
    }
    set largest 0.0
    foreach current $currents {
        set largest [expr {max($largest, abs($current))}]
    }
    if {$largest == 0.0} {
        error "the chain carries no current"
    }
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set best [list Inf 0 0 0]
    for {set step 0} {$step <= 30} {incr step} {
        set slope [expr {1.0 + 0.05 * $step}]
        set low [expr {$vsg - 3.0}]
        set high [expr {$vsg + 0.5}]
        for {set iteration 0} {$iteration < 80} {incr iteration} {
            set left [expr {$high - $golden * ($high - $low)}]
            set right [expr {$low + $golden * ($high - $low)}]
            if {[lindex [chain_error $xs $currents $vsg $left $slope $kelvin] 0]
                    < [lindex [chain_error $xs $currents $vsg $right $slope $kelvin] 0]} {
                set high $right
            } else {
                set low $left
            }
        }
        set vt [expr {($low + $high) / 2.0}]
        lassign [chain_error $xs $currents $vsg $vt $slope $kelvin] error k
        if {$error < [lindex $best 0]} {
            set best [list $error $k $vt $slope]
        }
    }
    lassign $best error k vt slope
    if {$k <= 0.0} {
        error "the chain fit gives no positive transconductance"
    }
    set rms [expr {sqrt($error / [llength $xs]) / $largest * 100.0}]
    return [list $k $vt $slope $rms]
}

# COMPLEX HELPERS
proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc fit::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# LADDER
# Transfer admittance of the chain as drawn: equal series conductances, one shunt capacitance
# at each inner node, both ends held. Built from ABCD matrices, Y21 = 1 / B.
proc fit::ladder_admittance {conductance capacitance frequency} {
    variable segments
    set series [list [list 1.0 0.0] [list [expr {1.0 / ($segments * $conductance)}] 0.0] {0.0 0.0} {1.0 0.0}]
    set shunt [list {1.0 0.0} {0.0 0.0} [list 0.0 [expr {2.0 * acos(-1) * $frequency * $capacitance}]] {1.0 0.0}]
    set total $series
    for {set node 1} {$node < $segments} {incr node} {
        set total [abcd $total $shunt]
        set total [abcd $total $series]
    }
    return [cdiv {1.0 0.0} [lindex $total 1]]
}

proc fit::abcd {first second} {
    lassign $first a b c d
    lassign $second e f g h
    return [list [cadd [cmul $a $e] [cmul $b $g]] [cadd [cmul $a $f] [cmul $b $h]] \
                 [cadd [cmul $c $e] [cmul $d $g]] [cadd [cmul $c $f] [cmul $d $h]]]
}

# Node capacitance that halves the transfer admittance at the measured frequency.
proc fit::ladder_capacitance {conductance half_frequency} {
    if {$conductance <= 0.0 || $half_frequency <= 0.0} {
        error "the chain needs a positive conductance and half-admittance frequency"
    }
    set low 1e-18
    set high 1e-9
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [ladder_admittance $conductance $middle $half_frequency]] > $conductance / 2.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Frequency at which a falling magnitude first crosses half its first value, interpolated
# in log frequency.
proc fit::half_frequency {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 2} {
        error "the admittance sweep needs two or more points"
    }
    set target [expr {[lindex $magnitudes 0] / 2.0}]
    if {$target <= 0.0} {
        error "the admittance sweep starts at zero"
    }
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set previous [lindex $magnitudes [expr {$index - 1}]]
        set current [lindex $magnitudes $index]
        if {$previous >= $target && $current < $target} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set share [expr {log($previous / $target) / log($previous / $current)}]
            return [expr {$f0 * ($f1 / $f0) ** $share}]
        }
    }
    error "the admittance never falls to half within the sweep"
}

# MAIN LOOP
# Loop gain of the model at one frequency: the core's single pole, the output stage's
# small-signal gain into its load, and the feedback from OUT through the feedback
# capacitance and the chain against every capacitance on IN, the feedback's included.
proc fit::loop_gain {unity inverse_gain stage_gain feedback_cap chain input_cap frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set amplifier [cdiv [list $unity 0.0] [list [expr {$unity * $inverse_gain}] $omega]]
    set feedback [list $chain [expr {$omega * $feedback_cap}]]
    set total [list $chain [expr {$omega * $input_cap}]]
    return [cmul [cmul $amplifier [list $stage_gain 0.0]] [cdiv $feedback $total]]
}

# Unity-gain frequency of the core (rad/s) that puts the model's crossover on the measured one.
proc fit::unity_frequency {crossover inverse_gain stage_gain feedback_cap chain input_cap} {
    if {$crossover <= 0.0 || $stage_gain <= 0.0 || $feedback_cap <= 0.0 || $input_cap < $feedback_cap} {
        error "the crossover fit needs a positive crossover, stage gain and feedback, and more capacitance on IN than in the feedback"
    }
    set low 1e3
    set high 1e14
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [loop_gain $middle $inverse_gain $stage_gain $feedback_cap $chain $input_cap $crossover]] < 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {sqrt($low * $high)}]
    if {$unity < 2e3 || $unity > 5e13} {
        error "no unity-gain frequency puts the crossover at $crossover Hz"
    }
    return $unity
}

# AGREEMENT
# Largest relative error of model against transistor values, in %, over matched pairs.
proc fit::worst_error_pct {models transistors} {
    if {[llength $models] != [llength $transistors] || [llength $models] == 0} {
        error "model and transistor figures do not pair up"
    }
    set worst 0.0
    foreach model $models transistor $transistors {
        if {$transistor == 0.0} {
            error "a transistor figure is zero"
        }
        set worst [expr {max($worst, abs($model - $transistor) / abs($transistor) * 100.0)}]
    }
    return $worst
}
