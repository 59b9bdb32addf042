package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root tools enc.tcl]
source $script

# Run folders go under the system temporary directory, never into the work tree.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] enc_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Copies one noise case and one step case into a fresh run folder and runs the
# script on it, after any options. Returns the exit code and everything it printed.
proc run_enc {noise step args} {
    set folder [makeDirectory enc_run]
    if {$noise ne ""} {
        file copy [case $noise] [file join $folder noise_density.txt]
    }
    if {$step ne ""} {
        file copy [case $step] [file join $folder charge_step.txt]
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args $folder 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    removeDirectory enc_run
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return -code error "no $name in output:\n$output"
    }
    return $value
}

set tau 1e-6
set electron 1.602176634e-19
set white 1e-14                   ;# V^2/Hz, onoise_spectrum of the white cases
set step 1e-3                     ;# V, for 1 fC
set charge 1e-15
set enc_white [expr {sqrt($white / (8 * $tau)) * exp(1) / ($step / ($charge / $electron))}]

# SHAPING KNOWN ANSWERS
test white-rms {white density S gives a shaped variance of S/(8 tau)} -body {
    set table [enc::read_table [case enc_noise_white.txt]]
    set variance [enc::shaped_variance [enc::column $table frequency] [enc::column $table onoise_spectrum]]
    near $variance [expr {$white / (8 * $tau)}] 1e-3
} -result 1

test flicker-rms {K/f density gives a shaped variance of K/2 at any tau} -body {
    set table [enc::read_table [case enc_noise_flicker.txt]]
    set variance [enc::shaped_variance [enc::column $table frequency] [enc::column $table onoise_spectrum]]
    near $variance 0.5e-12 1e-3
} -result 1

test step-falling {a falling step of A gives a shaped peak of A/e} -body {
    lassign [enc::signal_peak [case enc_step_falling.txt]] peak injected
    list [near $peak [expr {$step / exp(1)}] 1e-4] $injected
} -result {1 1e-15}

test step-rising {a rising step gives the same magnitude} -body {
    lassign [enc::signal_peak [case enc_step_rising.txt]] peak
    near $peak [expr {$step / exp(1)}] 1e-4
} -result 1

test peak-small-first {the larger of two opposite peaks is taken when it comes last} -body {
    lassign [enc::signal_peak [case enc_step_small_first.txt]] peak
    near $peak [expr {3 * $step / exp(1)}] 1e-4
} -result 1

test peak-large-first {the larger of two opposite peaks is taken when it comes first} -body {
    lassign [enc::signal_peak [case enc_step_large_first.txt]] peak
    near $peak [expr {3 * $step / exp(1)}] 1e-4
} -result 1

test white-shaping {white density S gives S/(8 tau) at 0.25 and 4 us} -body {
    set table [enc::read_table [case enc_noise_white.txt]]
    lmap shaping {0.25e-6 4e-6} {
        set variance [enc::shaped_variance [enc::column $table frequency] [enc::column $table onoise_spectrum] $shaping]
        near $variance [expr {$white / (8 * $shaping)}] 1e-3
    }
} -result {1 1}

test flicker-shaping {K/f density gives K/2 at 4 us as well} -body {
    set table [enc::read_table [case enc_noise_flicker.txt]]
    set variance [enc::shaped_variance [enc::column $table frequency] [enc::column $table onoise_spectrum] 4e-6]
    near $variance 0.5e-12 1e-3
} -result 1

test step-shaping {a step gives a shaped peak of A/e at 4 us as well} -body {
    lassign [enc::signal_peak [case enc_step_falling.txt] 4e-6] peak
    near $peak [expr {$step / exp(1)}] 1e-4
} -result 1

test default-shaping {the default time constant is left at 1 us} -body {
    set enc::tau
} -result 1e-6

# WHOLE SCRIPT
test enc-white {white noise over a 1 mV/fC step gives the exact ENC and its split} -body {
    lassign [run_enc enc_noise_white.txt enc_step_falling.txt] code output
    list $code \
        [near [figure $output enc_e] $enc_white 1e-3] \
        [near [figure $output shaped_gain_mv_fc] [expr {1.0 / exp(1)}] 1e-3] \
        [near [figure $output enc_dev_xdut_x1_xmin] [expr {0.8 * $enc_white}] 1e-3] \
        [near [figure $output enc_dev_rline] [expr {0.6 * $enc_white}] 1e-3] \
        [regexp -all -line {^enc_dev_} $output] \
        [regexp {enc_dev_xdut_x1_xmin[^\n]*\nenc_dev_rline} $output]
} -result {0 1 1 1 1 2 1}

test enc-order {devices listed in either order give the same report} -body {
    lassign [run_enc enc_noise_white.txt enc_step_falling.txt] code_first first
    lassign [run_enc enc_noise_white_swapped.txt enc_step_falling.txt] code_second second
    list $code_first $code_second [expr {$first eq $second}]
} -result {0 0 1}

test enc-rising {a rising step gives the same ENC as a falling one} -body {
    lassign [run_enc enc_noise_white.txt enc_step_rising.txt] code output
    list $code [near [figure $output enc_e] $enc_white 1e-3]
} -result {0 1}

test enc-environment {the run folder can come from SIGNOFF_DIR} -body {
    set folder [makeDirectory enc_env]
    file copy -force [case enc_noise_white.txt] [file join $folder noise_density.txt]
    file copy -force [case enc_step_falling.txt] [file join $folder charge_step.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec [info nameofexecutable] $script]
    near [figure $output enc_e] $enc_white 1e-3
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    removeDirectory enc_env
} -result 1

test shaping-white {white noise gives an ENC that falls as 1/sqrt(tau)} -body {
    lassign [run_enc enc_noise_white.txt enc_step_falling.txt -shaping 0.25e-6,1e-6,4e-6] code output
    set lines [split $output \n]
    set result [list $code [lindex $lines 0]]
    foreach line [lrange $lines 1 end] shaping {0.25 1 4} {
        lassign $line printed enc
        lappend result [expr {$printed == $shaping}] [near $enc [expr {$enc_white / sqrt($shaping)}] 1e-3]
    }
    set result
} -result {0 {shaping_us enc_e} 1 1 1 1 1 1}

test shaping-report {the 1 us row repeats the reported enc_e} -body {
    lassign [run_enc enc_noise_white.txt enc_step_falling.txt] code_report report
    lassign [run_enc enc_noise_white.txt enc_step_falling.txt -shaping 1e-6] code_table table
    list $code_report $code_table [expr {[lindex [split $table \n] 1 1] eq [figure $report enc_e]}]
} -result {0 0 1}

test shaping-usage {a shaping list without a run folder is refused} -body {
    set code 0
    if {[catch {exec [info nameofexecutable] $script -shaping 1e-6 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code [regexp {^usage:} $output]
} -result {2 1}

# BAD INPUTS
foreach {name noise step pattern} {
    negative    enc_noise_negative.txt   enc_step_falling.txt   {(?n)negative noise density in onoise.m.xdut.x1.xmin.msky130_fd_pr__pfet_g5v0d10v5.id from 10 Hz$}
    nan         enc_noise_nan.txt        enc_step_falling.txt   {NaN or infinite value in onoise_rline_thermal, line 22}
    inf         enc_noise_inf.txt        enc_step_falling.txt   {NaN or infinite value in onoise_rline_thermal, line 22}
    truncated   enc_noise_truncated.txt  enc_step_falling.txt   {unparsed line 42 }
    garbled     enc_noise_garbled.txt    enc_step_falling.txt   {unparsed value '1.00000O0000e-14'}
    unbalanced  enc_noise_unbalanced.txt enc_step_falling.txt   {do not add up to onoise_spectrum}
    empty       enc_noise_empty.txt      enc_step_falling.txt   {no data in }
    no-noise    {}                       enc_step_falling.txt   {missing file .*noise_density.txt}
    no-step     enc_noise_white.txt      {}                     {missing file .*charge_step.txt}
    flat        enc_noise_white.txt      enc_step_flat.txt      {no signal peak}
    no-charge   enc_noise_white.txt      enc_step_no_charge.txt {no injected charge}
    no-output   enc_noise_white.txt      enc_step_no_output.txt {no v\(out\) column}
} {
    test fail-$name "$name input makes the script fail" -body {
        lassign [run_enc $noise $step] code output
        list $code [regexp -- $pattern $output] [regexp -line {^enc_e =} $output]
    } -result {1 1 0}
}

foreach {name noise step shaping pattern} {
    garbled   enc_noise_white.txt   enc_step_falling.txt 1e-6,2x-6 {shaping time '2x-6' is not}
    zero      enc_noise_white.txt   enc_step_falling.txt 0         {shaping time '0' is not}
    negative  enc_noise_white.txt   enc_step_falling.txt -1e-6     {shaping time '-1e-6' is not}
    unit      enc_noise_white.txt   enc_step_falling.txt 1         {shaping time '1' is not}
    gap       enc_noise_white.txt   enc_step_falling.txt 1e-6,,2e-6 {shaping time '' is not}
    empty     enc_noise_white.txt   enc_step_falling.txt {}        {no shaping times}
    no-noise  {}                    enc_step_falling.txt 1e-6      {missing file .*noise_density.txt}
    bad-noise enc_noise_garbled.txt enc_step_falling.txt 1e-6      {unparsed value '1.00000O0000e-14'}
    no-step   enc_noise_white.txt   {}                   1e-6      {missing file .*charge_step.txt}
} {
    test fail-shaping-$name "$name input makes the shaping table fail" -body {
        lassign [run_enc $noise $step -shaping $shaping] code output
        list $code [regexp -- $pattern $output] [regexp -line {^shaping_us} $output]
    } -result {1 1 0}
}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
