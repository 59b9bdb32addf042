package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root tools inl.tcl]
source $script

# Run folders go under the system temporary directory, never into the work tree.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] inl_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Copies one case into a fresh run folder as linearity.txt and runs the script on it.
# Returns the exit code and everything it printed.
proc run_inl {name} {
    set folder [makeDirectory inl_run]
    if {$name ne ""} {
        file copy [case $name] [file join $folder linearity.txt]
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $folder 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    removeDirectory inl_run
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return -code error "no $name in output:\n$output"
    }
    return $value
}

proc worst_index {deviations} {
    set worst 0
    for {set index 1} {$index < [llength $deviations]} {incr index} {
        if {abs([lindex $deviations $index]) > abs([lindex $deviations $worst])} {
            set worst $index
        }
    }
    return $worst
}

# A bow of height h = 4 mV, 4h t(1 - t) below a straight line over eleven equally spaced
# charges, is h off the endpoint line at mid-scale. Against the line, the least-squares fit
# of that bow is flat at its mean depth of 0.6 h, so the two ends are the worst points at
# 0.6 h above it and mid-scale sits 0.4 h below it.
set bow_least_squares 0.3            ;# % of 0.8 V
set bow_endpoint 0.5

# A straight line with 2 mV added at one end and 1 mV at the other leaves 15/22 of the
# larger and 3/22 of the smaller at that end after the least-squares fit (1.5 mV). The
# endpoint line misses the neighbour of the larger end by 0.9 of it plus 0.1 of the other.
set edges_least_squares 0.1875
set edges_endpoint 0.2375

# FIT KNOWN ANSWERS
test bow-least-squares {a 4 mV bow is 2.4 mV off its least-squares line at both ends} -body {
    lassign [inl::read_points [case inl_bow.txt]] charges steps
    set deviations [inl::least_squares_deviations $charges $steps]
    list [near [inl::worst $deviations] 0.0024 1e-9] \
        [near [lindex $deviations 0] 0.0024 1e-9] \
        [near [lindex $deviations 5] -0.0016 1e-9] \
        [near [lindex $deviations end] 0.0024 1e-9]
} -result {1 1 1 1}

test bow-endpoint {a 4 mV bow is 4 mV off the endpoint line at mid-scale} -body {
    lassign [inl::read_points [case inl_bow.txt]] charges steps
    set deviations [inl::endpoint_deviations $charges $steps]
    list [near [inl::worst $deviations] 0.004 1e-9] [worst_index $deviations] \
        [expr {abs([lindex $deviations 0]) < 1e-12 && abs([lindex $deviations end]) < 1e-12}]
} -result {1 5 1}

test line-offset {a falling line with an offset lies on both lines} -body {
    lassign [inl::read_points [case inl_line.txt]] charges steps
    list [expr {[inl::worst [inl::least_squares_deviations $charges $steps]] < 1e-12}] \
        [expr {[inl::worst [inl::endpoint_deviations $charges $steps]] < 1e-12}]
} -result {1 1}

test edges-largest-first {the larger end deviation is the worst when it comes first} -body {
    lassign [inl::read_points [case inl_largest_first.txt]] charges steps
    set least_squares [inl::least_squares_deviations $charges $steps]
    set endpoint [inl::endpoint_deviations $charges $steps]
    list [near [inl::worst $least_squares] 0.0015 1e-9] [worst_index $least_squares] \
        [near [inl::worst $endpoint] 0.0019 1e-9] [worst_index $endpoint]
} -result {1 0 1 1}

test edges-largest-last {the larger end deviation is the worst when it comes last} -body {
    lassign [inl::read_points [case inl_largest_last.txt]] charges steps
    set least_squares [inl::least_squares_deviations $charges $steps]
    set endpoint [inl::endpoint_deviations $charges $steps]
    list [near [inl::worst $least_squares] 0.0015 1e-9] [worst_index $least_squares] \
        [near [inl::worst $endpoint] 0.0019 1e-9] [worst_index $endpoint]
} -result {1 10 1 9}

test worst-magnitude {the worst deviation is the largest magnitude of either sign} -body {
    list [inl::worst {0.1 -0.3 0.2}] [inl::worst {-0.1 0.3 -0.2}] [inl::worst {0.3 0.1 -0.2}] \
        [inl::worst {-0.2 0.1 -0.3}]
} -result {0.3 0.3 0.3 0.3}

# WHOLE SCRIPT
test inl-bow {the bow gives both figures in % of 0.8 V} -body {
    lassign [run_inl inl_bow.txt] code output
    list $code [near [figure $output inl_pct] $bow_least_squares 1e-4] \
        [near [figure $output inl_endpoint_pct] $bow_endpoint 1e-4] \
        [regexp -all -line {^\S+ = } $output]
} -result {0 1 1 2}

test inl-bow-falling {a bow of the other sign gives the same figures} -body {
    lassign [run_inl inl_bow_falling.txt] code output
    list $code [near [figure $output inl_pct] $bow_least_squares 1e-4] \
        [near [figure $output inl_endpoint_pct] $bow_endpoint 1e-4]
} -result {0 1 1}

test inl-edges {end deviations in either order give the same figures} -body {
    lassign [run_inl inl_largest_first.txt] code_first first
    lassign [run_inl inl_largest_last.txt] code_last last
    list $code_first $code_last \
        [near [figure $first inl_pct] $edges_least_squares 1e-4] \
        [near [figure $last inl_pct] $edges_least_squares 1e-4] \
        [near [figure $first inl_endpoint_pct] $edges_endpoint 1e-4] \
        [near [figure $last inl_endpoint_pct] $edges_endpoint 1e-4]
} -result {0 0 1 1 1 1}

test inl-line {a straight line gives zero for both figures} -body {
    lassign [run_inl inl_line.txt] code output
    list $code [expr {abs([figure $output inl_pct]) < 1e-9}] \
        [expr {abs([figure $output inl_endpoint_pct]) < 1e-9}]
} -result {0 1 1}

test inl-environment {the run folder can come from SIGNOFF_DIR} -body {
    set folder [makeDirectory inl_env]
    file copy -force [case inl_bow.txt] [file join $folder linearity.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] $script]
    near [figure $output inl_pct] $bow_least_squares 1e-4
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    removeDirectory inl_env
} -result 1

# BAD INPUTS
foreach {name input pattern} {
    missing        {}                       {missing file .*linearity.txt}
    empty          inl_empty.txt            {no data in }
    garbled        inl_garbled.txt          {unparsed value '0.3161O' in step_v, line 6 }
    nan            inl_nan.txt              {NaN or infinite value in step_v, line 5 }
    inf            inl_inf.txt              {NaN or infinite value in step_v, line 5 }
    extra-field    inl_extra_field.txt      {unparsed line 4 .*3 fields}
    truncated      inl_truncated.txt        {unparsed line 12 .*1 fields}
    two-points     inl_two_points.txt       {fewer than three points}
    header-only    inl_header_only.txt      {fewer than three points}
    falling-charge inl_falling_charge.txt   {charges in .* do not rise at line 9}
    no-header      inl_no_header.txt        {unparsed header}
} {
    test fail-$name "$name input makes the script fail" -body {
        lassign [run_inl $input] code output
        list $code [regexp -- $pattern $output] [regexp -line {^inl_} $output]
    } -result {1 1 0}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
