namespace eval fingers {
    variable max_width 1000.0            ;# um, widest g5v0d10v5 instance the kit's bins take
}

# PARSING
proc fingers::parameters {words path lineno} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=([-+0-9.eE]+)$} $word -> name value]
                || ![string is double -strict $value]} {
            error "unparsed parameter '$word', line $lineno of $path"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

proc fingers::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# MERGE
# Parallel fingers are devices of one model, gate, body, width and length whose drain and
# source nets are the same pair in either order. Each group becomes as few instances as the
# kit's width limit allows, with nf, W and the junction areas and perimeters summed.
proc fingers::merge {text path} {
    variable max_width
    set header {}
    set footer {}
    set others {}
    set groups [dict create]
    set order {}
    set inside 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "nested .subckt, line $lineno of $path"
            }
            set inside 1
            lappend header $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                error ".ends without .subckt, line $lineno of $path"
            }
            set inside 0
            lappend footer $line
            continue
        }
        if {[string index $first 0] eq "*"} {
            if {!$inside} {
                lappend header $line
            }
            continue
        }
        if {!$inside} {
            error "unparsed line $lineno of $path outside the subcircuit"
        }
        if {[string index $first 0] eq "c"} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "unparsed capacitor, line $lineno of $path"
            }
            lappend others $line
            continue
        }
        if {[string index $first 0] ne "x"} {
            error "unparsed element, line $lineno of $path"
        }
        set model {}
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} {
                set model $word
                break
            }
        }
        if {$model eq ""} {
            error "no kit model, line $lineno of $path"
        }
        if {![is_mos $model]} {
            lappend others $line
            continue
        }
        if {[lindex $words 5] ne $model} {
            error "MOS line $lineno of $path does not have four terminals"
        }
        lassign [lrange $words 1 4] drain gate source body
        set values [parameters [lrange $words 6 end] $path $lineno]
        foreach name {w l ad as pd ps} {
            if {![dict exists $values $name]} {
                error "MOS line $lineno of $path has no $name"
            }
        }
        if {[dict exists $values nf] && [dict get $values nf] != 1} {
            error "MOS line $lineno of $path already has several fingers"
        }
        set width [dict get $values w]
        if {$width <= 0 || $width > $max_width} {
            error "MOS line $lineno of $path has a width of $width um"
        }
        set key [list $model $gate $body [dict get $values l] $width {*}[lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $values
    }
    if {$inside} {
        error "no .ends in $path"
    }
    if {[llength $header] == 0 || [llength $order] == 0} {
        error "no subcircuit with MOS devices in $path"
    }

    set lines $header
    set index 0
    foreach key $order {
        lassign $key model gate body length width drain source
        set per_instance [expr {int(floor($max_width / $width + 1e-9))}]
        set fingers [dict get $groups $key]
        for {set start 0} {$start < [llength $fingers]} {incr start $per_instance} {
            set chunk [lrange $fingers $start [expr {$start + $per_instance - 1}]]
            set sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
            foreach finger $chunk {
                foreach name {ad as pd ps} {
                    dict set sums $name [expr {[dict get $sums $name] + [dict get $finger $name]}]
                }
            }
            set count [llength $chunk]
            lappend lines [format "XM%d %s %s %s %s %s W=%.6g L=%.6g nf=%d AD=%.6g AS=%.6g PD=%.6g PS=%.6g" \
                $index $drain $gate $source $body $model [expr {$width * $count}] $length $count \
                [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps]]
            incr index
        }
    }
    lappend lines {*}$others {*}$footer
    return [join $lines \n]\n
}

proc fingers::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh tools/merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $arguments source target
    if {[catch {
        if {![file isfile $source]} {
            error "missing file $source"
        }
        set handle [open $source r]
        set text [read $handle]
        close $handle
        set merged [merge $text $source]
        file mkdir [file dirname $target]
        set handle [open $target w]
        puts -nonewline $handle "* Generated by tools/merge_fingers.tcl from $source\n$merged"
        close $handle
    } message]} {
        puts stderr "merge_fingers: error: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fingers::main $argv
}
