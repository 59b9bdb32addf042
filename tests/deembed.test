package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root tools deembed_mim.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deembed_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Runs the script on a netlist and a reference. Returns the exit code and the output lines
# (or the message).
proc run_deembed {netlist unit} {
    set target [file join $::scratch deembedded.spice]
    file delete $target
    set code 0
    if {[catch {exec [info nameofexecutable] $::script [file join $::cases $netlist] \
            [file join $::cases $unit] $target 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        return [list $code $output]
    }
    set handle [open $target r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    file delete $target
    return [list $code $lines]
}

proc between {lines a b} {
    set total 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $words 0]] && [lsort [lrange $words 1 2]] eq [lsort [list $a $b]]} {
            set total [expr {$total + [lindex $words 3]}]
        }
    }
    return $total
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected) + 1e-19}
}

# KNOWN ANSWERS
test two-units {two units in either orientation take twice the lone term off 26.5 fF} -body {
    lassign [run_deembed deembed_core.spice deembed_unit.spice] code lines
    list $code [near [between $lines A B] 2.5e-15]
} -result {0 1}

test one-unit {one unit takes the lone term off 12.5 fF} -body {
    lassign [run_deembed deembed_core.spice deembed_unit.spice] code lines
    near [between $lines A T] 0.5e-15
} -result 1

test other-wiring-kept {wiring between nets with no unit is left alone} -body {
    lassign [run_deembed deembed_core.spice deembed_unit.spice] code lines
    near [between $lines A VSS] 3e-15
} -result 1

test devices-kept {every MIM device, the dummy too, stays in the netlist} -body {
    lassign [run_deembed deembed_core.spice deembed_unit.spice] code lines
    list [llength [lsearch -all $lines {X* sky130_fd_pr__cap_mim_m3_1 *}]] [lindex $lines end]
} -result {4 {.ends core}}

# BAD INPUT
foreach {netlist unit broken} {
    deembed_core_short.spice   deembed_unit.spice                 "less capacitance"
    deembed_core.spice         deembed_unit_other_size.spice      "another size"
    deembed_core.spice         deembed_unit_no_plate_cap.spice    "no capacitance between the plates"
    deembed_core_garbled.spice deembed_unit.spice                 "unparsed value"
    deembed_core_no_ends.spice deembed_unit.spice                 "no .ends"
    deembed_core.spice         deembed_missing.spice              "missing file"
} {
    test fails-$netlist-$unit "$netlist with $unit is refused" -body {
        lassign [run_deembed $netlist $unit] code output
        list $code [string match "*$broken*" $output]
    } -result {1 1}
}

cleanupTests
file delete -force $scratch
