namespace eval deembed {
    variable model sky130_fd_pr__cap_mim_m3_1
    variable scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# NUMBERS
proc deembed::value {text} {
    variable scale
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum])$} $text -> mantissa unit]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scale [string tolower $unit]]}]
    }
    error "unparsed value '$text'"
}

proc deembed::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc deembed::lookup {table key} {
    return [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
}

proc deembed::pair {a b} {
    return [lsort [list $a $b]]
}

proc deembed::size {words path lineno} {
    set size {}
    foreach name {w l} {
        set found [lsearch -inline -nocase -regexp [lrange $words 4 end] "^$name="]
        if {$found eq ""} {
            error "MIM without $name, line $lineno of $path"
        }
        lappend size [value [lindex [split $found =] 1]]
    }
    return $size
}

# REFERENCE UNIT
# Returns the size of the lone unit and the capacitance that the extraction puts between
# its two plates besides the device.
proc deembed::reference {path} {
    variable model
    set size {}
    set plates {}
    set extra 0.0
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] eq $model} {
            if {$size ne ""} {
                error "more than one MIM in $path"
            }
            set size [size $words $path $lineno]
            set plates [pair [lindex $words 1] [lindex $words 2]]
        }
    }
    if {$size eq ""} {
        error "no MIM in $path"
    }
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4
                && [pair [lindex $words 1] [lindex $words 2]] eq $plates} {
            set extra [expr {$extra + [value [lindex $words 3]]}]
        }
    }
    if {$extra <= 0} {
        error "no capacitance between the plates in $path"
    }
    return [list $size $extra]
}

# DE-EMBEDDING
# Every MIM unit of the reference's size takes the reference's plate-to-plate term off the
# wiring capacitance between its two nets. Units with both plates on one net are dummies.
proc deembed::apply {text path size extra} {
    variable model
    set units [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 3] ne $model} {
            continue
        }
        if {[lindex $words 1] eq [lindex $words 2]} {
            continue
        }
        if {[size $words $path $lineno] ne $size} {
            error "MIM of another size than the reference, line $lineno of $path"
        }
        dict incr units [pair [lindex $words 1] [lindex $words 2]]
    }
    if {[dict size $units] == 0} {
        error "no MIM unit between two nets in $path"
    }

    set wiring [dict create]
    set lines {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4} {
            set key [pair [lindex $words 1] [lindex $words 2]]
            if {[dict exists $units $key]} {
                dict set wiring $key [expr {[lookup $wiring $key] + [value [lindex $words 3]]}]
                continue
            }
        }
        if {[string match .ends* [string tolower [lindex $words 0]]]} {
            set ends $line
            continue
        }
        lappend lines $line
    }
    if {![info exists ends]} {
        error "no .ends in $path"
    }

    set index 0
    foreach key [dict keys $units] {
        set count [dict get $units $key]
        set left [expr {[lookup $wiring $key] - $count * $extra}]
        if {$left < -1e-18} {
            error "[join $key { to }] carries less capacitance than its $count lone units"
        }
        lappend lines [format "Cmim%d %s %s %.6g" $index {*}$key [expr {max($left, 0.0)}]]
        incr index
    }
    lappend lines $ends
    return [join $lines \n]\n
}

proc deembed::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh tools/deembed_mim.tcl EXTRACTED REFERENCE OUTPUT"
        exit 2
    }
    lassign $arguments source unit target
    if {[catch {
        lassign [reference $unit] size extra
        set result [apply [slurp $source] $source $size $extra]
        set handle [open $target w]
        puts -nonewline $handle "* Generated by tools/deembed_mim.tcl from $source and $unit\n$result"
        close $handle
    } message]} {
        puts stderr "deembed_mim: error: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    deembed::main $argv
}
