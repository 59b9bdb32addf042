# Extracts the two MIM units of build/layout/csa_core.gds one at a time, the kit's unit (the
# dummies) and the core's active unit, and writes what each adds to the kit's device model
# to build/layout/mim_unit.txt. Run it with the startup file that tools/mim_tech.tcl writes.
# It stops when the active unit's own plates couple by 1 fF or more beyond the device.
set root [pwd]
set gds [file join $root build/layout/csa_core.gds]
set report [file join $root build/layout/mim_unit.txt]
set work [file join $root build/layout/mim_unit]
set plate_shift -0.73                   ;# plate centre from the unit's origin, as csa_core.tcl
set plate_half 5.63
set limit 1e-15

proc fail {message} {
    puts stderr "mim_unit: error: $message"
    exit 1
}

proc value {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([afpnum])$} $text -> mantissa unit]} {
        return [expr {$mantissa * [dict get $scale [string tolower $unit]]}]
    }
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    fail "unparsed value $text"
}

if {[lsearch [tech planes] cap1] < 0} {
    fail "no cap1 plane in the loaded tech file"
}
if {![file isfile $gds]} {
    fail "missing file $gds"
}
file delete -force $work
file mkdir $work
cd $work
drc off
crashbackups stop
gds read $gds

set kit_unit [lsearch -inline -glob [cellname list allcells] sky130_fd_pr__cap_mim_m3_1_*]
set units [list kit $kit_unit active csa_mim_active]
foreach {kind cell} $units {
    if {$cell eq "" || [lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "no $kind MIM unit in $gds"
    }
}

# EXTRACTION
set rows {}
foreach {kind cell} $units {
    load lone_$kind
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    select top cell
    select area
    flatten -doinplace
    select clear
    units microns
    set x $plate_shift
    box values [expr {$x - 0.05}] -0.05 [expr {$x + 0.05}] 0.05
    label TOP c metal4
    port make
    set x [expr {$plate_shift - $plate_half - 0.1}]
    box values [expr {$x - 0.05}] -0.05 [expr {$x + 0.05}] 0.05
    label BOT c metal3
    port make
    units internal
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o lone_$kind.spice

    set plates 0.0
    set top 0.0
    set bottom 0.0
    set devices 0
    foreach line [split [read [set handle [open lone_$kind.spice r]]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^X\S* TOP BOT sky130_fd_pr__cap_mim_m3_1 } $line]} {
            incr devices
        } elseif {[string match C* [lindex $words 0]] && [llength $words] >= 4} {
            set pair [lsort [lrange $words 1 2]]
            set c [value [lindex $words 3]]
            switch -- $pair {
                {BOT TOP} { set plates [expr {$plates + $c}] }
                {TOP VSUBS} { set top [expr {$top + $c}] }
                {BOT VSUBS} { set bottom [expr {$bottom + $c}] }
                default { fail "capacitance between $pair in the $kind unit" }
            }
        }
    }
    close $handle
    if {$devices != 1} {
        fail "the $kind unit extracts as $devices MIM devices between TOP and BOT"
    }
    lappend rows $kind $plates $top $bottom
}

# REPORT
set lines [list [format "%-8s %12s %12s %12s" unit plates_fF top_fF bottom_fF]]
foreach {kind plates top bottom} $rows {
    lappend lines [format "%-8s %12.3f %12.3f %12.3f" $kind [expr {$plates * 1e15}] \
        [expr {$top * 1e15}] [expr {$bottom * 1e15}]]
}
set handle [open $report w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
set active [lindex $rows 5]
if {$active >= $limit} {
    fail "the active unit's plates couple by [format %.3f [expr {$active * 1e15}]] fF beyond the device"
}
quit -noprompt
