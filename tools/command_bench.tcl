namespace eval command {}

# FILES
proc command::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc command::slurp {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc command::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# NGSPICE
# ngspice exits 0 after most errors, so the log is searched as well.
proc command::simulate {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $status 2] on [file tail $deck], see $log"
        }
        error "ngspice did not run on [file tail $deck]: $message"
    }
    set text [slurp $log]
    if {[regexp -nocase -line {^.*(\merror\M|aborted|timestep too small|singular matrix).*$} $text found]} {
        error "ngspice failed on [file tail $deck]: [string trim $found]"
    }
    return $text
}

proc command::value {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "no $name in the ngspice log"
    }
    return [expr {double($value)}]
}
