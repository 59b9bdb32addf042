namespace eval enc {
    variable tau 1e-6                ;# CR and RC time constants, s
    variable electron 1.602176634e-19
    variable noise_file noise_density.txt
    variable step_file charge_step.txt
}

# TABLE READER
proc enc::read_table {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "no data in $path"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lrepeat [llength $names] {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "unparsed line $lineno of $path: [llength $fields] fields for [llength $names] columns"
        }
        set row {}
        foreach field $fields name $names {
            if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]} {
                error "NaN or infinite value in $name, line $lineno of $path"
            }
            if {![regexp $number $field] || abs(double($field)) > 1.7976931348623157e308} {
                error "unparsed value '$field' in $name, line $lineno of $path"
            }
            lappend row [expr {double($field)}]
        }
        set index 0
        foreach value $row {
            lset columns $index end+1 $value
            incr index
        }
    }
    return [list $names $columns]
}

proc enc::column {table name {path table}} {
    lassign $table names columns
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "no $name column in $path"
    }
    return [lindex $columns $index]
}

# CR-RC WEIGHTING
# Trapezoid rule in ln f, which is exact enough at 5 or more points a decade.
proc enc::shaped_variance {frequencies density {tau {}}} {
    if {$tau eq {}} {
        set tau $::enc::tau
    }
    set pi [expr {acos(-1.0)}]
    set total 0.0
    set previous {}
    foreach f $frequencies s $density {
        set x [expr {2.0 * $pi * $f * $tau}]
        set g [expr {$s * $f * $x * $x / ((1.0 + $x * $x) ** 2)}]
        if {$previous ne {}} {
            lassign $previous f0 g0
            set total [expr {$total + 0.5 * ($g + $g0) * log($f / $f0)}]
        }
        set previous [list $f $g]
    }
    return $total
}

# CR-RC IN TIME
# CR-RC equals RC minus RC twice. Each RC section is stepped exactly for an input
# that is linear between grid points. Both start from rest at zero, so the signal
# must already have its baseline removed.
proc enc::shaped_peak {times values {tau {}}} {
    if {$tau eq {}} {
        set tau $::enc::tau
    }
    set step [expr {$tau / 500.0}]
    set decay [expr {exp(-$step / $tau)}]
    set ramp [expr {$tau / $step * (1.0 - $decay)}]

    set start [lindex $times 0]
    set count [expr {int(([lindex $times end] - $start) / $step)}]
    set input 0.0
    set first 0.0
    set second 0.0
    set peak 0.0
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$start + $n * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $t} {
            incr index
        }
        lassign [lrange $times $index $index+1] t0 t1
        lassign [lrange $values $index $index+1] v0 v1
        set next [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]

        set first_next [expr {$next + ($first - $input) * $decay - ($next - $input) * $ramp}]
        set second [expr {$first_next + ($second - $first) * $decay - ($first_next - $first) * $ramp}]
        set first $first_next
        set input $next
        set output [expr {$first - $second}]
        if {abs($output) > abs($peak)} {
            set peak $output
        }
    }
    return [expr {abs($peak)}]
}

# DEVICE NAMES
# ngspice names a device total onoise.m.xdut.xm1.msky130_fd_pr__pfet_g5v0d10v5 or
# onoise_rline, and each of its sources adds one more field (.id, .1overf, _thermal).
# One figure is reported per device, from its total, under the instance path
# (xdut_xm1, rline).
proc enc::device_totals {names} {
    set totals {}
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set cut [expr {max([string last . $name], [string last _ $name])}]
        if {[lsearch -exact $names [string range $name 0 $cut-1]] < 0} {
            lappend totals $name
        }
    }
    return $totals
}

proc enc::device_label {name} {
    set parts [split [regsub {^onoise[._]} $name {}] .]
    if {[llength $parts] > 1 && [string length [lindex $parts 0]] == 1} {
        set parts [lrange $parts 1 end]
    }
    if {[llength $parts] > 1 && [string match *sky130_fd_pr__* [lindex $parts end]]} {
        set parts [lrange $parts 0 end-1]
    }
    return [regsub -all {[^A-Za-z0-9_]} [join $parts _] _]
}

# NOISE
# Densities are in V^2/Hz because the deck sets sqrnoise.
proc enc::noise_variances {path {tau {}}} {
    set table [read_table $path]
    lassign $table names columns
    if {[lindex $names 0] ne "frequency"} {
        error "first column of $path is not frequency"
    }
    set frequencies [lindex $columns 0]
    set previous 0.0
    foreach f $frequencies {
        if {$f <= $previous} {
            error "frequencies in $path do not rise"
        }
        set previous $f
    }

    # Every source is checked, not only device totals, because a negative thermal
    # term can hide under a larger 1/f term in the same device.
    set negative {}
    foreach name [lrange $names 1 end] values [lrange $columns 1 end] {
        if {$name in {frequency inoise_spectrum}} {
            continue
        }
        if {![string match onoise* $name]} {
            error "unknown column $name in $path"
        }
        foreach f $frequencies value $values {
            if {$value < 0.0} {
                lappend negative "$name from [format %g $f] Hz"
                break
            }
        }
    }
    if {[llength $negative]} {
        error "negative noise density in [join $negative {, }]"
    }

    set total [shaped_variance $frequencies [column $table onoise_spectrum $path] $tau]
    set devices [dict create]
    foreach name [device_totals $names] {
        dict lappend devices [device_label $name] [shaped_variance $frequencies [column $table $name $path] $tau]
    }
    set devices [dict map {label parts} $devices {::tcl::mathop::+ {*}$parts}]
    set sum [::tcl::mathop::+ {*}[dict values $devices]]
    if {$total <= 0.0 || abs($sum - $total) > 1e-4 * $total} {
        error "device contributions ([format %.6g $sum] V^2) do not add up to onoise_spectrum ([format %.6g $total] V^2) in $path"
    }
    return [list $total $devices]
}

# SIGNAL
proc enc::signal_peak {path {tau {}}} {
    set table [read_table $path]
    if {[lindex $table 0 0] ne "time"} {
        error "first column of $path is not time"
    }
    set times [column $table time $path]
    set output [column $table v(out) $path]
    set charge [column $table charge $path]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} {
            error "time in $path does not rise at line [expr {$i + 2}]"
        }
    }

    set injected [lindex $charge end]
    if {$injected == 0.0} {
        error "no injected charge in $path"
    }
    set quiet [lsearch -not -exact -real $charge 0.0]
    if {$quiet < 1} {
        error "no baseline before the charge in $path"
    }
    set baseline [expr {[::tcl::mathop::+ {*}[lrange $output 0 $quiet-1]] / double($quiet)}]
    set signal [lmap v $output {expr {$v - $baseline}}]

    # A shaped peak under 1 uV means the charge never reached the output.
    set peak [shaped_peak $times $signal $tau]
    if {$peak < 1e-6} {
        error "no signal peak in $path ([format %.3g $peak] V)"
    }
    return [list $peak [expr {abs($injected)}]]
}

# ENC REPORT
proc enc::report {folder} {
    variable electron
    variable noise_file
    variable step_file
    lassign [noise_variances [file join $folder $noise_file]] total devices
    lassign [signal_peak [file join $folder $step_file]] peak charge
    set per_electron [expr {$peak * $electron / $charge}]

    set lines [list [format "enc_e = %.5g" [expr {sqrt($total) / $per_electron}]]]
    lappend lines [format "shaped_gain_mv_fc = %.5g" [expr {$peak / $charge * 1e-12}]]
    set ranked {}
    dict for {label variance} $devices {
        lappend ranked [list $label [expr {sqrt($variance) / $per_electron}]]
    }
    foreach pair [lsort -real -decreasing -index 1 [lsort -index 0 $ranked]] {
        lappend lines [format "enc_dev_%s = %.5g" {*}$pair]
    }
    return [join $lines \n]
}

# SHAPING SWEEP
# The same ENC at other CR-RC time constants, for plots. The sign-off figure stays at tau.
proc enc::shaping_table {folder times} {
    variable electron
    variable noise_file
    variable step_file
    if {![llength $times]} {
        error "no shaping times"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach tau $times {
        if {![regexp $number $tau] || $tau <= 0.0 || $tau >= 1e-3} {
            error "shaping time '$tau' is not between 0 and 1 ms"
        }
    }

    set lines [list "shaping_us enc_e"]
    foreach tau $times {
        lassign [noise_variances [file join $folder $noise_file] $tau] total
        lassign [signal_peak [file join $folder $step_file] $tau] peak charge
        set per_electron [expr {$peak * $electron / $charge}]
        lappend lines [format "%.4g %.5g" [expr {$tau * 1e6}] [expr {sqrt($total) / $per_electron}]]
    }
    return [join $lines \n]
}

proc enc::main {arguments} {
    global env
    if {[lindex $arguments 0] eq "-shaping" && [llength $arguments] == 3} {
        set command [list shaping_table [lindex $arguments 2] [split [lindex $arguments 1] ,]]
    } elseif {[llength $arguments] == 1 && [lindex $arguments 0] ne "-shaping"} {
        set command [list report [lindex $arguments 0]]
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set command [list report $env(SIGNOFF_DIR)]
    } else {
        puts stderr "usage: tclsh tools/enc.tcl ?run_folder? (or set SIGNOFF_DIR)"
        puts stderr "       tclsh tools/enc.tcl -shaping TAU,TAU,... run_folder (TAU in s)"
        exit 2
    }
    if {[catch $command result]} {
        puts stderr "enc: error: $result"
        exit 1
    }
    puts $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    enc::main $argv
}
