namespace eval inl {
    variable full_scale 0.8              ;# V, linear output swing
    variable data_file linearity.txt
    variable columns {charge_fc step_v}
}

# TABLE READER
proc inl::read_points {path} {
    variable columns
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] eq ""} {
        error "no data in $path"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "unparsed header in $path, expected '$columns'"
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set charges {}
    set steps {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "unparsed line $lineno of $path: [llength $fields] fields for [llength $columns] columns"
        }
        foreach field $fields name $columns {
            if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]} {
                error "NaN or infinite value in $name, line $lineno of $path"
            }
            if {![regexp $number $field] || abs(double($field)) > 1.7976931348623157e308} {
                error "unparsed value '$field' in $name, line $lineno of $path"
            }
        }
        lassign $fields charge step
        if {[llength $charges] && $charge <= [lindex $charges end]} {
            error "charges in $path do not rise at line $lineno"
        }
        lappend charges [expr {double($charge)}]
        lappend steps [expr {double($step)}]
    }
    if {[llength $charges] < 3} {
        error "fewer than three points in $path"
    }
    return [list $charges $steps]
}

# STRAIGHT LINES
proc inl::least_squares_deviations {charges steps} {
    set count [llength $charges]
    set charge_mean [expr {[::tcl::mathop::+ {*}$charges] / $count}]
    set step_mean [expr {[::tcl::mathop::+ {*}$steps] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach q $charges s $steps {
        set sxx [expr {$sxx + ($q - $charge_mean) ** 2}]
        set sxy [expr {$sxy + ($q - $charge_mean) * ($s - $step_mean)}]
    }
    set slope [expr {$sxy / $sxx}]
    return [lmap q $charges s $steps {expr {$s - $step_mean - $slope * ($q - $charge_mean)}}]
}

proc inl::endpoint_deviations {charges steps} {
    set q0 [lindex $charges 0]
    set s0 [lindex $steps 0]
    set slope [expr {([lindex $steps end] - $s0) / ([lindex $charges end] - $q0)}]
    return [lmap q $charges s $steps {expr {$s - $s0 - $slope * ($q - $q0)}}]
}

proc inl::worst {deviations} {
    set largest 0.0
    foreach deviation $deviations {
        if {abs($deviation) > $largest} {
            set largest [expr {abs($deviation)}]
        }
    }
    return $largest
}

# INL REPORT
proc inl::report {folder} {
    variable full_scale
    variable data_file
    lassign [read_points [file join $folder $data_file]] charges steps
    set least_squares [worst [least_squares_deviations $charges $steps]]
    set endpoint [worst [endpoint_deviations $charges $steps]]
    return [join [list \
        [format "inl_pct = %.5g" [expr {$least_squares / $full_scale * 100.0}]] \
        [format "inl_endpoint_pct = %.5g" [expr {$endpoint / $full_scale * 100.0}]]] \n]
}

proc inl::main {arguments} {
    global env
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh tools/inl.tcl ?run_folder? (or set SIGNOFF_DIR)"
        exit 2
    }
    if {[catch {report $folder} result]} {
        puts stderr "inl: error: $result"
        exit 1
    }
    puts $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    inl::main $argv
}
