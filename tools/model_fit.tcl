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

# Frequency at which a falling magnitude first crosses a share of its first value (half
# unless given), interpolated in log frequency.
proc fit::half_frequency {frequencies magnitudes {share 0.5}} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 2} {
        error "the admittance sweep needs two or more points"
    }
    set target [expr {[lindex $magnitudes 0] * $share}]
    if {$target <= 0.0} {
        error "the admittance sweep starts at zero"
    }
    for {set index 1} {$index < [llength $magnitudes]} {incr index} {
        set previous [lindex $magnitudes [expr {$index - 1}]]
        set current [lindex $magnitudes $index]
        if {$previous >= $target && $current < $target} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set part [expr {log($previous / $target) / log($previous / $current)}]
            return [expr {$f0 * ($f1 / $f0) ** $part}]
        }
    }
    error "the magnitude never falls to $share of its first value within the sweep"
}

# Low-frequency value and time constant of a response that falls as one pole, the time
# constant from the frequency where the magnitude is 1/sqrt(2) of its first value. The sweep
# must start a decade or more below that frequency.
proc fit::one_pole {frequencies magnitudes} {
    if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 3} {
        error "the one-pole sweep needs three or more points with a magnitude each"
    }
    foreach value [concat $frequencies $magnitudes] {
        if {![is_number $value]} {
            error "the one-pole sweep holds $value, which is not a number"
        }
    }
    set corner [half_frequency $frequencies $magnitudes [expr {sqrt(0.5)}]]
    if {[lindex $frequencies 0] > $corner / 10.0} {
        error "the one-pole sweep starts at [lindex $frequencies 0] Hz, within a decade of its corner at [format %.4g $corner] Hz"
    }
    return [list [lindex $magnitudes 0] [expr {1.0 / (2.0 * acos(-1) * $corner)}]]
}

# OUTPUT LEVEL SERVO
# The model's servo is tservo dtrim/dt = OUT - VREF - trim/k, trim adding to the shift, and
# OUT falls by trim/track. The transistors' closed loop from VREF to OUT gives its value low
# at DC, A/(1 + A), and its time constant. The sweep's first frequency must lie low enough
# that the pole's own droop there is a tenth of 1 - low or less, otherwise low does not show
# the DC gain. Returns k and tservo.
proc fit::servo_constants {start low time track} {
    foreach value [list $start $low $time $track] {
        if {![is_number $value]} {
            error "the servo's figures hold $value, which is not a number"
        }
    }
    if {$low <= 0.5 || $low >= 1.0} {
        error "OUT follows VREF by $low at DC, which no servo of finite gain above 1 gives"
    }
    if {$time <= 0.0 || $track <= 0.0} {
        error "the servo needs a positive time constant and tracking"
    }
    set droop [expr {0.5 * (2.0 * acos(-1) * $start * $time) ** 2}]
    if {$droop > 0.1 * (1.0 - $low)} {
        error "the servo sweep starts too high at $start Hz to show the DC gain"
    }
    set loop [expr {$low / (1.0 - $low)}]
    return [list [expr {$loop * $track}] [expr {$time * (1.0 + 1.0 / $loop) / $track}]]
}

# MAIN LOOP
# The loop's constants are a dict: inverse_gain of the core, stage_gain into the line,
# feedback_cap from OUT to IN, chain conductance, input_cap (every capacitance on IN, the
# feedback's included) and the fold node's direct path, miller_cap (C_fold times its gain
# from IN) with its pole miller_pole. Pole frequencies are in rad/s.
proc fit::loop_check {loop} {
    foreach name {inverse_gain stage_gain feedback_cap chain input_cap miller_cap miller_pole} {
        if {![dict exists $loop $name] || ![is_number [dict get $loop $name]]} {
            error "the loop has no number for $name"
        }
    }
    dict with loop {
        if {$stage_gain <= 0.0 || $feedback_cap <= 0.0 || $input_cap < $feedback_cap || $miller_pole <= 0.0} {
            error "the loop needs a positive stage gain, feedback and fold pole, and more capacitance on IN than in the feedback"
        }
    }
}

# Loop gain of the model at one frequency: the core's dominant pole and its second pole, the
# output stage, and the feedback from OUT through the feedback capacitance and the chain
# against every capacitance on IN. A second pole of Inf leaves the core with one pole.
proc fit::loop_gain {unity second_pole loop frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    dict with loop {}
    set amplifier [cdiv [list $unity 0.0] [list [expr {$unity * $inverse_gain}] $omega]]
    set lag [cdiv {1.0 0.0} [list 1.0 [expr {$omega / $second_pole}]]]
    set feedback [list $chain [expr {$omega * $feedback_cap}]]
    set miller [cdiv [list $miller_cap 0.0] [list 1.0 [expr {$omega / $miller_pole}]]]
    set total [cadd [list $chain [expr {$omega * $input_cap}]] [cmul [list 0.0 $omega] $miller]]
    return [cmul [cmul [cmul $amplifier $lag] [list $stage_gain 0.0]] [cdiv $feedback $total]]
}

proc fit::margin_deg {loop} {
    return [expr {180.0 + atan2([lindex $loop 1], [lindex $loop 0]) * 180.0 / acos(-1)}]
}

# Unity-gain frequency of the core (rad/s) that puts the model's crossover on the measured one.
proc fit::unity_frequency {crossover second_pole loop} {
    loop_check $loop
    if {$crossover <= 0.0 || $second_pole <= 0.0} {
        error "the crossover fit needs a positive crossover and second pole"
    }
    set low 1e3
    set high 1e14
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        if {[cabs [loop_gain $middle $second_pole $loop $crossover]] < 1.0} {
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

# Unity-gain frequency and second pole (both rad/s) that give the measured crossover and
# phase margin. The margin grows with the second pole, so it is found by bisection, each
# step with the unity-gain frequency found again.
proc fit::two_poles {crossover margin loop} {
    set omega [expr {2.0 * acos(-1) * $crossover}]
    set low [expr {$omega / 10.0}]
    set high [expr {$omega * 1e4}]
    set margins {}
    foreach bound [list $low $high] {
        set unity [unity_frequency $crossover $bound $loop]
        lappend margins [margin_deg [loop_gain $unity $bound $loop $crossover]]
    }
    if {$margin <= [lindex $margins 0] || $margin >= [lindex $margins 1]} {
        error "no second pole gives a phase margin of $margin deg at $crossover Hz"
    }
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        set middle [expr {sqrt($low * $high)}]
        set unity [unity_frequency $crossover $middle $loop]
        if {[margin_deg [loop_gain $unity $middle $loop $crossover]] < $margin} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set second [expr {sqrt($low * $high)}]
    return [list [unity_frequency $crossover $second $loop] $second]
}

# Unity-gain frequency, second pole (both rad/s) and a capacitance on IN that the blocks do
# not show, from the crossover and margin with the testbench's detector and the crossover
# with a smaller one, whose input capacitance is small_input_cap. More added capacitance
# lowers the small detector's loop gain, so it is found by bisection.
proc fit::loop_fit {crossover margin small_crossover loop small_input_cap} {
    loop_check $loop
    set input_cap [dict get $loop input_cap]
    set feedback_cap [dict get $loop feedback_cap]
    if {$small_input_cap >= $input_cap || $small_crossover <= $crossover} {
        error "the small detector needs less capacitance on IN and a higher crossover"
    }
    set small [dict replace $loop input_cap $small_input_cap]
    set low [expr {$feedback_cap - $small_input_cap}]
    set high $input_cap
    set gains {}
    foreach bound [list $low $high] {
        lassign [two_poles $crossover $margin [dict replace $loop input_cap [expr {$input_cap + $bound}]]] unity second
        lappend gains [cabs [loop_gain $unity $second [dict replace $small input_cap [expr {$small_input_cap + $bound}]] $small_crossover]]
    }
    if {[lindex $gains 0] < 1.0 || [lindex $gains 1] > 1.0} {
        error "no added capacitance on IN puts the small detector's crossover at $small_crossover Hz"
    }
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [two_poles $crossover $margin [dict replace $loop input_cap [expr {$input_cap + $middle}]]] unity second
        if {[cabs [loop_gain $unity $second [dict replace $small input_cap [expr {$small_input_cap + $middle}]] $small_crossover]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set extra [expr {($low + $high) / 2.0}]
    lassign [two_poles $crossover $margin [dict replace $loop input_cap [expr {$input_cap + $extra}]]] unity second
    return [list $unity $second $extra]
}

# INPUT DEVICE
# Slope a of a current that follows i0 (exp(-x/a) - 1), as a device in weak inversion does,
# from the first two terms of a fifth-order polynomial fitted over the sweep.
proc fit::exponential_slope {xs currents} {
    if {[llength $xs] != [llength $currents] || [llength $xs] < 7} {
        error "the input sweep needs seven or more points with a current each"
    }
    foreach value [concat $xs $currents] {
        if {![is_number $value]} {
            error "the input sweep holds $value, which is not a number"
        }
    }
    lassign [polynomial $xs $currents 5] c0 c1 c2
    if {$c1 == 0.0 || abs($c2) < abs($c1) * 1e-3} {
        error "the input sweep shows no curvature"
    }
    set slope [expr {-$c1 / (2.0 * $c2)}]
    if {$slope <= 0.0} {
        error "the input current grows faster with IN than an exponential that falls ([format %.3g $slope] V)"
    }
    return $slope
}

# A finite number, as a table or a sweep must hold.
proc fit::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# OUTPUT STAGE
# GAIN swept twice into 100 ohm, the rail at vq and offset above it. The open-circuit level
# and the output resistance come from the two sweeps on the linear part of the swing, from
# just above vq to just past full scale. The stage's limits are the extremes of the first
# sweep over its whole range. Returns the cubic of the open-circuit level against GAIN less
# gain_q, the resistance, the cubic's RMS residual in V, the fitted range of GAIN less gain_q,
# the shifter's F - OUT and its tracking, and the lowest and highest OUT.
proc fit::output_stage {gains near_out near_f far_out vq offset gain_q swing} {
    set count [llength $gains]
    foreach list [list $near_out $near_f $far_out] {
        if {[llength $list] != $count} {
            error "the output-stage sweeps do not pair up"
        }
    }
    set deltas {}
    set opens {}
    set resistances {}
    set outs {}
    set shifts {}
    foreach gain $gains v1 $near_out v2 $far_out f $near_f {
        if {![is_number $v1] || ![is_number $v2] || ![is_number $f]} {
            error "the output-stage sweep holds a value that is not a number"
        }
        if {$v1 > $vq + 0.05 || $v1 < $vq - $swing - 0.1} {
            continue
        }
        lappend outs [expr {$v1 - $vq}]
        lappend shifts [expr {$f - $v1}]
        set i1 [expr {($v1 - $vq) / 100.0}]
        set i2 [expr {($v2 - $vq - $offset) / 100.0}]
        if {$i2 == $i1} {
            error "the two output-stage sweeps carry the same current at GAIN = $gain"
        }
        lappend resistances [expr {-($v2 - $v1) / ($i2 - $i1)}]
        lappend deltas [expr {$gain - $gain_q}]
        lappend opens $v1 $i1
    }
    if {[llength $deltas] < 20} {
        error "the output stage covers only [llength $deltas] points of the swing"
    }
    set resistances [lsort -real $resistances]
    set rout [lindex $resistances [expr {[llength $resistances] / 2}]]
    if {$rout <= 0.0} {
        error "the output stage shows a negative output resistance ($rout ohm)"
    }
    set levels {}
    foreach {v1 i1} $opens {
        lappend levels [expr {$v1 + $rout * $i1}]
    }
    set coefficients [polynomial $deltas $levels 3]
    set rms [rms_residual $coefficients $deltas $levels]
    lassign [polynomial $outs $shifts 1] shift slope
    set range [list [tcl::mathfunc::min {*}$deltas] [tcl::mathfunc::max {*}$deltas]]
    set limits [list [tcl::mathfunc::min {*}$near_out] [tcl::mathfunc::max {*}$near_out]]
    return [list $coefficients $rout $rms $range $shift [expr {1.0 + $slope}] {*}$limits]
}

# Overlap of two fitted ranges, each given as low and high.
proc fit::common_range {first second} {
    set low [expr {max([lindex $first 0], [lindex $second 0])}]
    set high [expr {min([lindex $first 1], [lindex $second 1])}]
    if {$low >= $high} {
        error "the fitted ranges do not overlap"
    }
    return [list $low $high]
}

# CLOSED-LOOP LEVELS
# count levels of OUT from 50 mV above vq to 0.1 V past the swing, and for each the current
# into IN at the first crossing of the map, interpolated linearly.
proc fit::level_currents {currents outs vq swing count} {
    if {[llength $currents] != [llength $outs] || [llength $outs] < 2} {
        error "the closed-loop map needs two or more points with a current each"
    }
    foreach value [concat $currents $outs] {
        if {![is_number $value]} {
            error "the closed-loop map holds $value, which is not a number"
        }
    }
    set chosen {}
    for {set level 0} {$level < $count} {incr level} {
        set target [expr {$vq + 0.05 - ($swing + 0.1) * $level / ($count - 1)}]
        set found {}
        for {set index 1} {$index < [llength $outs]} {incr index} {
            set o0 [lindex $outs [expr {$index - 1}]]
            set o1 [lindex $outs $index]
            if {($o0 - $target) * ($o1 - $target) <= 0.0 && $o0 != $o1} {
                set c0 [lindex $currents [expr {$index - 1}]]
                set c1 [lindex $currents $index]
                set found [expr {$c0 + ($c1 - $c0) * ($target - $o0) / ($o1 - $o0)}]
                break
            }
        }
        if {$found eq {}} {
            error "the closed loop never reaches OUT = [format %.3f $target] V"
        }
        lappend chosen $found
    }
    return $chosen
}

# DECK VALUES
# A SPICE number with its scale suffix, 33p or 1e-12.
proc fit::spice_number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(?:(meg|[fpnumkgt])[a-z]*)?$} \
            [string trim $text] -> mantissa suffix]} {
        error "$text is not a SPICE number"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# A parameter set on a .param line of a deck.
proc fit::deck_parameter {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            foreach {-> value} [regexp -all -inline -nocase "(?:^|\\s)$name\\s*=\\s*(\\S+)" $line] {
                lappend values $value
            }
        }
    }
    if {[llength $values] != 1} {
        error "the deck sets $name [llength $values] times instead of once"
    }
    return [spice_number [lindex $values 0]]
}

# The value of a two-terminal element, the last field of its line.
proc fit::element_value {text name} {
    set values {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $name]} {
            lappend values [lindex $fields 3]
        }
    }
    if {[llength $values] != 1} {
        error "the deck holds $name [llength $values] times instead of once"
    }
    return [spice_number [lindex $values 0]]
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
