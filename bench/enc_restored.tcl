set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools enc.tcl]
source [file join $root tools command_bench.tcl]

namespace eval restored {
    variable version 4.8
    variable cells {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
    variable tolerance 0.02              ;# allowed miss of 4kT/R
    variable frequency 100e3             ;# Hz, where flicker noise is absent at VDS = 0
    variable boltzmann 1.380649e-23
    namespace path ::command
}

# MODEL COPY
# Raises the version of every card inside the two subcircuits and leaves every other line
# as it is. Returns the new text and, per cell, the count of cards and of raised versions.
proc restored::raise_versions {text} {
    variable version
    variable cells
    set inside {}
    set cards [dict create]
    set raised [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $cells ? $name : {}}]
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside {}
        } elseif {$inside ne {} && ![regexp {^\s*\*} $line]} {
            if {[regexp -nocase {^\s*\.model\M} $line]} {
                dict incr cards $inside
            }
            dict incr raised $inside [regsub -all -nocase {\m(version\s*=\s*)[0-9.]+} $line "\\1$version" line]
        }
        lappend lines $line
    }
    return [list [join $lines \n] $cards $raised]
}

# A copied model file must not include others, because its relative paths would break.
proc restored::restore_header {header folder} {
    variable cells
    set copies [dict create]
    set lines {}
    foreach line [split [slurp $header] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set text [slurp $path]
            if {[regexp -nocase -line {^\s*\.subckt\s+sky130_fd_pr__[np]fet_g5v0d10v5\s} $text]} {
                if {[regexp -nocase -line {^\s*\.(include|lib)\M} $text]} {
                    error "$path holds the g5v0d10v5 cards and includes other files"
                }
                lassign [raise_versions $text] text cards raised
                dict for {cell count} $cards {
                    if {[dict exists $copies $cell]} {
                        error "$cell is defined twice in the header"
                    }
                    set changed [expr {[dict exists $raised $cell] ? [dict get $raised $cell] : 0}]
                    if {$changed != $count} {
                        error "$cell in $path has $count cards but $changed version entries"
                    }
                    dict set copies $cell $count
                }
                set copy [file join $folder models [file tail $path]]
                file mkdir [file dirname $copy]
                spill $copy $text
                set line ".include $copy"
            }
        }
        lappend lines $line
    }
    foreach cell $cells {
        if {![dict exists $copies $cell] || [dict get $copies $cell] == 0} {
            error "no $cell cards in the files of $header"
        }
    }
    set path [file join $folder header_restored.spice]
    spill $path [join $lines \n]
    return $path
}

# NYQUIST CHECK
# Each device sees only an ideal current source at its drain, which holds VDS at 0, so
# its whole noise at the drain must equal 4kT Re(Z). Both sources stay off in AC except
# the one being measured.
proc restored::nyquist_deck {header} {
    variable frequency
    return [string map [list @HEADER@ $header @F@ $frequency] {Nyquist check of the g5v0d10v5 channel noise at VDS = 0
.include @HEADER@
.option num_threads=1
.option sparse

* NFET 10/10
Vgn GN 0 {vdd}
Idn 0 DN 0 ac 0
XMN DN GN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10

* PFET 10/10
Vsp SP 0 {vdd}
Idp 0 DP 0 ac 0
XMP DP 0 SP SP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10

.control
set sqrnoise
op
let vds_nfet = v(dn)
let vds_pfet = v(dp) - v(sp)
echo "vds_nfet = $&vds_nfet"
echo "vds_pfet = $&vds_pfet"

alter idn acmag = 1
ac lin 1 @F@ @F@
let resistance = real(v(dn))
echo "resistance_nfet = $&resistance"
noise v(dn) idn lin 1 @F@ @F@
echo "density_nfet = $&onoise_spectrum"

alter idn acmag = 0
alter idp acmag = 1
ac lin 1 @F@ @F@
let resistance = real(v(dp))
echo "resistance_pfet = $&resistance"
noise v(dp) idp lin 1 @F@ @F@
echo "density_pfet = $&onoise_spectrum"
.endc
.end
}]
}

proc restored::nyquist {header folder} {
    variable boltzmann
    variable tolerance
    set deck [file join $folder nyquist.sp]
    spill $deck [nyquist_deck $header]
    set log [simulate $deck [file join $folder nyquist.log]]

    set kelvin [expr {[setting SIGNOFF_TEMP] + 273.15}]
    set lines {}
    set missed {}
    foreach device {nfet pfet} {
        if {abs([value $log vds_$device]) > 1e-6} {
            error "VDS of the $device is [value $log vds_$device] V, not 0"
        }
        set resistance [value $log resistance_$device]
        set density [value $log density_$device]
        if {$resistance <= 0.0 || $density <= 0.0} {
            error "$device gives R = $resistance ohm and S = $density V^2/Hz"
        }
        set ratio [expr {$density / (4.0 * $boltzmann * $kelvin * $resistance)}]
        lappend lines [format "nyquist_%s = %.4f" $device $ratio]
        lappend lines [format "rds_%s_ohm = %.6g" $device $resistance]
        if {abs($ratio - 1.0) > $tolerance} {
            lappend missed $device
        }
    }
    return [list [join $lines \n] $missed]
}

# ENC
# The noise testbench runs as it is, with $ROOT resolved and the restored header and the
# sign-off's cells placed after its title line.
proc restored::enc {header netlist folder} {
    global root
    set lines [split [slurp [file join $root bench noise.sp]] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    set path [file join $folder noise_restored.sp]
    spill $path [join $deck \n]
    simulate $path [file join $folder noise_restored.log]
    return [enc::report $folder]
}

# MAIN
proc restored::main {} {
    set folder [file normalize [setting SIGNOFF_DIR]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    if {![file isfile $netlist]} {
        error "missing file $netlist"
    }
    set header [restore_header [setting SIGNOFF_HEADER] $folder]
    cd $folder

    lassign [nyquist $header $folder] figures missed
    puts $figures
    if {[llength $missed]} {
        error "thermal noise of the [join $missed { and }] misses 4kT/R by more than [expr {$restored::tolerance * 100}] %"
    }
    puts [enc $header $netlist $folder]
}

if {[catch {restored::main} message]} {
    puts stderr "enc_restored: error: $message"
    exit 1
}
