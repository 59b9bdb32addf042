# DEVICE SIZES
set input_pmos   {w 20 l 0.5 nf 150}   ;# two of these, 6000/0.5
set sink_nmos    {w 20 l 2 nf 32}      ;# two of these, 1280/2
set ncasc_nmos   {w 20 l 2 nf 20}      ;# 400/2
set pcasc_pmos   {w 20 l 1 nf 25}      ;# 500/1
set load_pmos    {w 20 l 8 nf 25}      ;# six of these, 3000/8
set comp_nmos    {w 26 l 8 nf 5}       ;# 130/8
set sink_res     {l 8.21 nx 16}        ;# res_high_po 0.69 wide
set feedback     {w 0.42 l 14.6}       ;# one of nine series segments
set mim          {w 11.26 l 11.26}
set mim_cover    80                    ;# top contact of the active units in % of the plate, for the stray
set join_w       0.5                   ;# m4 across the plate margins, narrow for the stray

set out_dir build/layout
file mkdir $out_dir
cd $out_dir
drc off
load csa_core
units internal

# HELPERS
proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# A contact with both of its metals drawn around it, as Magic's enclosure rules want.
proc cut {type x0 y0 x1 y1} {
    set metals {via1 {metal1 metal2 0.04 0.08} via2 {metal2 metal3 0.07 0.1} \
        via3 {metal3 metal4 0.07 0.1} via4 {metal4 metal5 0.15 0.15}}
    lassign [dict get $metals $type] lower upper mx my
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x0 - $mx}] [expr {$y0 - $my}] [expr {$x1 + $mx}] [expr {$y1 + $my}]
    }
    rect $type $x0 $y0 $x1 $y1
}

proc via {type x y h} { cut $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# Internal nets that the testbenches probe, named only in the extraction
proc internal_net {name layer x y} {
    global net_names
    lappend net_names $name $layer $x $y
}

proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Kit device, drawn once per size
proc device {type params} {
    global device_defs
    if {[info exists device_defs($type/$params)]} { return $device_defs($type/$params) }
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$params
    set def [instance list celldef scratch]
    select cell scratch
    delete
    set device_defs($type/$params) $def
    return $def
}

# The kit draws each device centred on its own origin.
proc place {def x y} { getcell $def child 0 0 parent [u $x] [u $y] }

# Geometry of a g5v0d10v5 device as the kit draws it: finger pitch, source/drain
# stripe positions, gate pad row and the centre line of its guard ring.
proc ring_x {params} { expr {[dict get $params nf] * ([dict get $params l] + 0.29) / 2.0 + 0.67} }

proc mos {kind params x y} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x - $span / 2.0 + $k * $pitch}]
    }
    if {$kind eq "p"} {
        set gate [expr {$w / 2.0 + 0.32}]
        set ring_y [expr {$w / 2.0 + 1.01}]
    } else {
        set gate [expr {$w / 2.0 + 0.275}]
        set ring_y [expr {$w / 2.0 + 0.965}]
    }
    set type [expr {$kind eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    place [device $type [concat $params {viagl 100 viagr 100}]] $x $y
    return [dict create x $x y $y w $w stripes $stripes gate $gate \
        ring_x [ring_x $params] ring_y $ring_y \
        gate_x [expr {$span / 2.0 - 0.165}]]
}

proc get {dev key} { return [dict get $dev $key] }

# Via1 on the even (0), odd (1) or all (2) stripes, under an m2 bar from x0 to x1 that
# covers every stripe.
proc sd_bar {dev parity y0 y1 x0 x1} {
    set k 0
    foreach xs [get $dev stripes] {
        if {$k % 2 == $parity || $parity == 2} {
            cut via1 [expr {$xs - 0.13}] [expr {$y0 + 0.1}] [expr {$xs + 0.13}] [expr {$y1 - 0.1}]
        }
        incr k
    }
    set stripes [get $dev stripes]
    rect metal2 [expr {min($x0, [lindex $stripes 0] - 0.3)}] $y0 [expr {max($x1, [lindex $stripes end] + 0.3)}] $y1
}

# Bar to both guard ring taps
proc ring_vias {dev y0 y1} {
    foreach side {-1 1} {
        set xr [expr {[get $dev x] + $side * [get $dev ring_x]}]
        cut via1 [expr {$xr - 0.13}] [expr {$y0 + 0.1}] [expr {$xr + 0.13}] [expr {$y1 - 0.1}]
    }
}

# The gate pads of side +1 (top) or -1 (bottom) are joined in m1 and carried over the
# guard ring to an m2 strap from x0 to x1. Two stacked devices share one strap.
proc gate_strap {dev side x0 x1} {
    set x [get $dev x]
    set y [get $dev y]
    set gx [get $dev gate_x]
    set pad [expr {$y + $side * [get $dev gate]}]
    set ring [expr {$y + $side * [get $dev ring_y]}]
    set strap [expr {$ring + $side * 0.65}]
    rect metal1 [expr {$x - $gx}] [expr {$pad - $side * 0.115}] [expr {$x + $gx}] [expr {$strap + $side * 0.35}]
    cut via1 [expr {$x - $gx + 0.15}] [expr {$strap - 0.2}] [expr {$x + $gx - 0.15}] [expr {$strap + 0.2}]
    rect metal2 $x0 [expr {$strap - 0.35}] $x1 [expr {$strap + 0.35}]
    return $strap
}

# Guard ring taps down (-1) or up to a rail
proc ring_to_rail {dev side y} {
    foreach edge {-1 1} {
        set xr [expr {[get $dev x] + $edge * [get $dev ring_x]}]
        set yr [expr {[get $dev y] + $side * [get $dev ring_y]}]
        rect metal1 [expr {$xr - 0.115}] [expr {$yr - $side * 0.2}] [expr {$xr + 0.115}] [expr {$y + $side * 0.4}]
        cut via1 [expr {$xr - 0.13}] [expr {$y - 0.3}] [expr {$xr + 0.13}] [expr {$y + 0.3}]
    }
}

# Bars and straps to m3 trunks
proc up23 {x y} { via via2 $x $y 0.2; rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] }
proc trunk {x y0 y1} { rect metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1 }

# FLOORPLAN
set vddi_x -10.0
set vdd_x -6.0
set vss_x -3.0
set load_y0 12.0

# LOAD
set load_ring [ring_x $load_pmos]
set load_x [expr {$load_ring + 0.475}]
set load_pitch [expr {[dict get $load_pmos w] + 2.02 + 1.3}]
set loadd_x [expr {$load_x + $load_ring + 2.5}]
set vbpf_x [expr {$loadd_x + 2.5}]
set right_x [expr {$vbpf_x + 4.0}]
set loads {}
for {set i 0} {$i < 6} {incr i} {
    set dev [mos p $load_pmos $load_x [expr {$load_y0 + $i * $load_pitch}]]
    lappend loads $dev
    set y [get $dev y]
    set q [expr {[get $dev w] / 4.0}]
    sd_bar $dev 0 [expr {$y + $q - 1}] [expr {$y + $q + 1}] [expr {$vdd_x - 0.5}] [expr {$load_x + $load_ring + 0.3}]
    ring_vias $dev [expr {$y + $q - 1}] [expr {$y + $q + 1}]
    up23 $vdd_x [expr {$y + $q}]
    sd_bar $dev 1 [expr {$y - $q - 1}] [expr {$y - $q + 1}] $load_x [expr {$loadd_x + 0.5}]
    up23 $loadd_x [expr {$y - $q}]
    if {$i > 0} {
        gate_strap [lindex $loads end-1] 1 $load_x $load_x
        set strap [gate_strap $dev -1 $load_x [expr {$vbpf_x + 0.5}]]
        up23 $vbpf_x $strap
        if {$i == 1} { set vbpf_bottom $strap }
    }
}
set top_load [lindex $loads end]
set load_top [expr {[get $top_load y] + [get $top_load ring_y]}]
rect nwell 0 [expr {$load_y0 - [get $top_load ring_y] - 0.475}] [expr {2 * $load_x}] [expr {$load_top + 0.475}]
trunk $vbpf_x [expr {$vbpf_bottom - 0.5}] [expr {$strap + 0.5}]

# SINK, CASCODE, COMPENSATION AND RESISTORS
set row2_y [expr {$load_top + 0.475 + 5.0 + 16.5}]
set y2 $row2_y
set vss_y [expr {$y2 - 16.5}]
set res_nx [dict get $sink_res nx]
set res_body [expr {[dict get $sink_res l] - 0.16}]
set res_ring_x [expr {($res_nx - 1) * 0.585 + 0.91}]
set res_head [expr {$res_body / 2.0 + 1.0775}]
set res_x [expr {$res_ring_x + 0.5}]
set res_y [expr {$y2 + [dict get $sink_nmos w] / 4.0 - $res_head}]
place [device sky130_fd_pr__res_high_po_0p69 [concat $sink_res {viagl 100 viagr 100}]] $res_x $res_y
set res_dev [dict create x $res_x y $res_y ring_x $res_ring_x ring_y [expr {$res_body / 2.0 + 2.725}]]
set src_x [expr {$res_x + $res_ring_x + 2.2}]

set sink_ring [ring_x $sink_nmos]
set sink_x [expr {$src_x + 2.2 + $sink_ring}]
set sink_pitch [expr {[dict get $sink_nmos w] + 1.93 + 1.3}]
set sink_low [mos n $sink_nmos $sink_x $y2]
set sink_high [mos n $sink_nmos $sink_x [expr {$y2 + $sink_pitch}]]
set fold_x [expr {$sink_x + $sink_ring + 2.5}]
set ncasc_ring [ring_x $ncasc_nmos]
set ncasc [mos n $ncasc_nmos [expr {$fold_x + 2.5 + $ncasc_ring}] $y2]
set gain_x [expr {[get $ncasc x] + $ncasc_ring + 2.5}]
set comp_ring [ring_x $comp_nmos]
set comp [mos n $comp_nmos [expr {$gain_x + 2.5 + $comp_ring}] $y2]

# The lower source bar of the sink runs on over the top heads of the resistors.
set q [expr {[dict get $sink_nmos w] / 4.0}]
foreach dev [list $sink_low $sink_high] {
    set y [get $dev y]
    sd_bar $dev 0 [expr {$y + $q - 1}] [expr {$y + $q + 1}] [expr {$src_x - 0.5}] $sink_x
    up23 $src_x [expr {$y + $q}]
    sd_bar $dev 1 [expr {$y - $q - 1}] [expr {$y - $q + 1}] $sink_x [expr {$fold_x + 0.5}]
    up23 $fold_x [expr {$y - $q}]
}
internal_net SRC metal3 $src_x [expr {$y2 + $q}]
trunk $src_x [expr {$y2 + $q - 0.5}] [expr {$y2 + $sink_pitch + $q + 0.5}]
rect metal2 [expr {$res_x - $res_ring_x + 0.6}] [expr {$y2 + $q - 1}] $src_x [expr {$y2 + $q + 1}]
for {set i 0} {$i < $res_nx} {incr i} {
    set xr [expr {$res_x + ($i - ($res_nx - 1) / 2.0) * 1.17}]
    cut via1 [expr {$xr - 0.13}] [expr {$y2 + $q - 0.9}] [expr {$xr + 0.13}] [expr {$y2 + $q + 0.9}]
}
set bottom_head [expr {$res_y - $res_head}]
rect metal1 [expr {$res_x - $res_ring_x}] [expr {$bottom_head - 0.3}] [expr {$res_x + $res_ring_x}] [expr {$bottom_head + 0.3}]
ring_to_rail $res_dev -1 $vss_y

gate_strap $sink_low 1 $sink_x $sink_x
set vbnf_y [gate_strap $sink_high -1 $sink_x $right_x]
ring_to_rail $sink_low -1 $vss_y
foreach side {-1 1} {
    set xr [expr {$sink_x + $side * $sink_ring}]
    rect metal1 [expr {$xr - 0.115}] [expr {$y2 + 10}] [expr {$xr + 0.115}] [expr {$y2 + $sink_pitch - 10}]
}

set q [expr {[dict get $ncasc_nmos w] / 4.0}]
sd_bar $ncasc 0 [expr {$y2 + $q - 1}] [expr {$y2 + $q + 1}] [expr {$fold_x - 0.5}] [get $ncasc x]
up23 $fold_x [expr {$y2 + $q}]
sd_bar $ncasc 1 [expr {$y2 - $q - 1}] [expr {$y2 - $q + 1}] [get $ncasc x] [expr {$gain_x + 0.5}]
up23 $gain_x [expr {$y2 - $q}]
set vbncf_y [gate_strap $ncasc -1 [get $ncasc x] $right_x]
ring_to_rail $ncasc -1 $vss_y

sd_bar $comp 2 [expr {$y2 - 1}] [expr {$y2 + 1}] [expr {[get $comp x] - $comp_ring - 0.3}] [expr {[get $comp x] + $comp_ring + 0.3}]
ring_vias $comp [expr {$y2 - 1}] [expr {$y2 + 1}]
set comp_gate [gate_strap $comp 1 [expr {$gain_x - 0.5}] [get $comp x]]
up23 $gain_x $comp_gate
ring_to_rail $comp -1 $vss_y

rect metal2 [expr {$vss_x - 0.5}] [expr {$vss_y - 0.5}] [expr {[get $comp x] + $comp_ring + 0.3}] [expr {$vss_y + 0.5}]
up23 $vss_x $vss_y

# INPUT AND CASCODE LOAD
set input_ring [ring_x $input_pmos]
set input_x [expr {$input_ring + 0.475}]
set input_pitch [expr {[dict get $input_pmos w] + 2.02 + 1.3}]
set y3 [expr {$y2 + $sink_pitch + [get $sink_high ring_y] + 3.6 + [dict get $input_pmos w] / 2.0 + 1.485}]
set input_low [mos p $input_pmos $input_x $y3]
set input_high [mos p $input_pmos $input_x [expr {$y3 + $input_pitch}]]
set pcasc_ring [ring_x $pcasc_pmos]
set well_gap 2.5                        ;# HV n-well spacing is 2.0
set pcasc [mos p $pcasc_pmos [expr {$input_x + $input_ring + 0.95 + $well_gap + $pcasc_ring}] $y3]

# The input devices and the cascode sit in wells of their own, 2.5 um apart. Both wells, the
# load and every source on the PMOS side are on VDDI.
rect nwell 0 [expr {$y3 - [get $input_low ring_y] - 0.475}] [expr {2 * $input_x}] \
    [expr {$y3 + $input_pitch + [get $input_high ring_y] + 0.475}]
rect nwell [expr {[get $pcasc x] - $pcasc_ring - 0.475}] [expr {$y3 - [get $pcasc ring_y] - 0.475}] \
    [expr {[get $pcasc x] + $pcasc_ring + 0.475}] [expr {$y3 + [get $pcasc ring_y] + 0.475}]

set q [expr {[dict get $input_pmos w] / 4.0}]
foreach dev [list $input_low $input_high] {
    set y [get $dev y]
    sd_bar $dev 0 [expr {$y + $q - 1}] [expr {$y + $q + 1}] [expr {$vddi_x - 1.5}] $input_x
    ring_vias $dev [expr {$y + $q - 1}] [expr {$y + $q + 1}]
    cut via2 [expr {$vddi_x - 1.2}] [expr {$y + $q - 0.7}] [expr {$vddi_x + 1.2}] [expr {$y + $q + 0.7}]
    sd_bar $dev 1 [expr {$y - $q - 1}] [expr {$y - $q + 1}] $input_x $input_x
    up23 $fold_x [expr {$y - $q}]
}
gate_strap $input_low 1 $input_x $input_x
gate_strap $input_high -1 $input_x $input_x
set in_y [gate_strap $input_high 1 $input_x $input_x]

# Cascode ring to a VDDI rail in the channel under the input devices
set pcasc_rail [expr {$y3 - [get $pcasc ring_y] - 2.0}]
ring_to_rail $pcasc -1 $pcasc_rail
rect metal2 [expr {$vdd_x - 0.5}] [expr {$pcasc_rail - 0.4}] [expr {[get $pcasc x] + $pcasc_ring + 0.3}] [expr {$pcasc_rail + 0.4}]
up23 $vdd_x $pcasc_rail
set q [expr {[dict get $pcasc_pmos w] / 4.0}]
sd_bar $pcasc 0 [expr {$y3 + $q - 1}] [expr {$y3 + $q + 1}] [get $pcasc x] [expr {$loadd_x + 0.5}]
up23 $loadd_x [expr {$y3 + $q}]
sd_bar $pcasc 1 [expr {$y3 - $q - 1}] [expr {$y3 - $q + 1}] [get $pcasc x] [get $pcasc x]
up23 $gain_x [expr {$y3 - $q}]
set vbpcf_y [gate_strap $pcasc 1 [get $pcasc x] $right_x]

set q_input [expr {[dict get $input_pmos w] / 4.0}]
set q_load [expr {[dict get $load_pmos w] / 4.0}]
trunk $vdd_x [expr {$load_y0 + $q_load - 0.5}] [expr {$y3 + $input_pitch + $q_input + 0.5}]
rect metal3 [expr {$vddi_x - 1.5}] [expr {$y3 + $q_input - 1}] [expr {$vddi_x + 1.5}] [expr {$y3 + $input_pitch + $q_input + 1}]
rect metal3 [expr {$vddi_x - 1.5}] [expr {$y3 + $q_input - 1}] [expr {$vdd_x + 0.5}] [expr {$y3 + $q_input + 1}]
set q_pcasc [expr {[dict get $pcasc_pmos w] / 4.0}]
trunk $loadd_x [expr {$load_y0 - $q_load - 0.5}] [expr {$y3 + $q_pcasc + 0.5}]
internal_net LOADD metal3 $loadd_x [expr {$load_y0 - $q_load}]
trunk $fold_x [expr {$y2 - [dict get $sink_nmos w] / 4.0 - 0.5}] [expr {$y3 + $input_pitch - $q_input + 0.5}]
trunk $gain_x [expr {$y2 - [dict get $ncasc_nmos w] / 4.0 - 0.5}] [expr {$y3 - $q_pcasc + 0.5}]

# FEEDBACK AND TEST CAPACITORS
# Eight active MIM units in two rows (Cf and Ctest interleaved ABBA/BAAB) inside a ring
# of dummies. Each active column joins its two top plates in m4 across the row gap and
# reaches IN through an m5 strap, because Magic allows no via4 on the MIM contact. The
# bottom plates leave on m2 under the plates, so IN meets TPLATE's metal only where the
# m4 joins cross the 0.2 um plate margins.
set unit_x 16.0
set unit_y 15.0
set array_x [expr {$input_x - 2.5 * $unit_x}]
set array_y [expr {$in_y + 10.3}]
set mim_def [device sky130_fd_pr__cap_mim_m3_1 $mim]

# The kit's unit carries its bottom plate up to an m4 strip beside the top plate, which
# couples the two plates by about 0.5 fF. The active units leave on m2 instead, so their
# copy of the unit has the strip and the bottom plate's extension under it cut off 0.2 um
# beyond the plate. Their top contact is drawn smaller than the kit's default, which keeps
# the fringe of its m4 edge on the plate and off the bottom plate's margin. The kit
# centres the unit 0.73 um right of the plate's centre.
set plate_shift -0.73
set top_edge [expr {([dict get $mim w] - 0.4) * $mim_cover / 200.0}]
set active_def csa_mim_active
load $active_def
box values 0 0 0 0
getcell [device sky130_fd_pr__cap_mim_m3_1 [concat $mim ccov $mim_cover]] child 0 0 parent 0 0
select top cell
select area
flatten -doinplace
select clear
set plate_edge [expr {[dict get $mim w] / 2.0 + $plate_shift + 0.2}]
box values [u $plate_edge] [u -10] [u 10] [u 10]
erase via3
erase metal4
erase metal3
load csa_core
set pattern {{} {B A A B} {A B B A} {}}
set stack_y [expr {$in_y + 2.2}]
set out_x [expr {$array_x - 9.0}]
set tplate_x [expr {$array_x - 11.0}]
set gap_y [expr {$array_y + 1.5 * $unit_y}]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set ox [expr {$array_x + $c * $unit_x}]
        set oy [expr {$array_y + $r * $unit_y}]
        set kind [lindex $pattern $r [expr {$c - 1}]]
        place [expr {$kind eq "" ? $mim_def : $active_def}] $ox $oy
        if {$kind eq ""} {
            # dummy, both plates on the VSS ring
            rect metal4 [expr {$ox + 4.5}] [expr {$oy - 1}] [expr {$ox + 6.3}] [expr {$oy + 1}]
            if {($r == 0 || $r == 3) && $c < 5} {
                rect metal3 [expr {$ox + 6.5}] [expr {$oy - 5.855}] [expr {$ox + $unit_x - 6.5}] [expr {$oy + 5.855}]
            }
            if {($c == 0 || $c == 5) && $r < 3} {
                rect metal3 [expr {$ox - 6.585}] [expr {$oy + 5.8}] [expr {$ox + 6.585}] [expr {$oy + $unit_y - 5.8}]
            }
            continue
        }
        set track [expr {$kind eq "A" ? $oy + 3 : $oy - 3}]
        cut via2 [expr {$ox + 5.15}] [expr {$track - 0.3}] [expr {$ox + 5.75}] [expr {$track + 0.3}]
    }
}
foreach r {1 2} {
    set oy [expr {$array_y + $r * $unit_y}]
    set east [expr {$array_x + 4 * $unit_x + 6.0}]
    rect metal2 [expr {$out_x - 0.5}] [expr {$oy + 2.6}] $east [expr {$oy + 3.4}]
    up23 $out_x [expr {$oy + 3}]
    rect metal2 [expr {$tplate_x - 0.5}] [expr {$oy - 3.4}] $east [expr {$oy - 2.6}]
    up23 $tplate_x [expr {$oy - 3}]
}
trunk $out_x [expr {$array_y + $unit_y + 2.5}] [expr {$array_y + 2 * $unit_y + 3.5}]
trunk $tplate_x [expr {$array_y + $unit_y - 3.5}] [expr {$array_y + 2 * $unit_y - 2.5}]
rect metal2 [expr {$vss_x - 0.5}] [expr {$array_y - 0.4}] [expr {$array_x + 5.8}] [expr {$array_y + 0.4}]
cut via2 [expr {$array_x + 5.15}] [expr {$array_y - 0.3}] [expr {$array_x + 5.75}] [expr {$array_y + 0.3}]
up23 $vss_x $array_y
trunk $vss_x [expr {$vss_y - 0.5}] [expr {$array_y + 0.5}]

# IN STRAPS
for {set c 1} {$c < 5} {incr c} {
    set xc [expr {$array_x + $c * $unit_x + $plate_shift}]
    rect metal4 [expr {$xc - $join_w / 2.0}] [expr {$array_y + $unit_y + $top_edge - 0.4}] \
        [expr {$xc + $join_w / 2.0}] [expr {$array_y + 2 * $unit_y - $top_edge + 0.4}]
    via via4 $xc $gap_y 0.8
    rect metal2 [expr {$xc - 1.0}] [expr {$in_y - 0.35}] [expr {$xc + 1.0}] [expr {$stack_y + 1.0}]
    via via2 $xc $stack_y 0.6
    via via3 $xc $stack_y 0.6
    via via4 $xc $stack_y 0.8
    rect metal5 [expr {$xc - 2.5}] [expr {$stack_y - 1.2}] [expr {$xc + 2.5}] [expr {$gap_y + 1.5}]
}

# DISCHARGE DEVICE
# Nine segments, each n-well tied to the segment's IN side.
set seg_l [dict get $feedback l]
set seg_x [expr {$array_x + 5 * $unit_x + 6.585 + 3.0 + $seg_l / 2.0 + 1.3}]
set seg_def [device sky130_fd_pr__pfet_g5v0d10v5 [concat $feedback {nf 1 viagl 100 viagr 100}]]
set pad_x [expr {($seg_l + 0.29) / 2.0}]
set seg_ring [expr {$pad_x + 0.67}]
for {set k 0} {$k < 9} {incr k} {
    set y [expr {$array_y - 4.0 + $k * 5.6}]
    place $seg_def $seg_x $y
    set side [expr {$k % 2 == 0 ? -1 : 1}]
    set source [expr {$seg_x + $side * $pad_x}]
    set drain [expr {$seg_x - $side * $pad_x}]
    rect metal1 $source [expr {$y - 0.2}] [expr {$seg_x + $side * ($seg_ring + 0.115)}] [expr {$y + 0.2}]
    cut via1 [expr {$drain - 0.13}] [expr {$y - 0.16}] [expr {$drain + 0.13}] [expr {$y + 0.16}]
    cut via1 [expr {$source - 0.13}] [expr {$y - 0.16}] [expr {$source + 0.13}] [expr {$y + 0.16}]
    cut via1 [expr {$seg_x - 0.5}] [expr {$y + 0.4}] [expr {$seg_x + 0.5}] [expr {$y + 0.66}]
    if {$k < 8} {
        rect metal2 [expr {$drain - 0.3}] [expr {$y - 0.3}] [expr {$drain + 0.3}] [expr {$y + 5.6 + 0.3}]
        internal_net F[expr {$k + 1}] metal2 $drain [expr {$y + 2.8}]
    } else {
        rect metal2 [expr {$drain - 0.3}] [expr {$y - 0.3}] [expr {$seg_x + $seg_ring + 2.5}] [expr {$y + 0.3}]
        set f_pin [list [expr {$seg_x + $seg_ring + 2.2}] $y]
    }
    if {$k == 0} {
        rect metal2 [expr {$source - 0.3}] [expr {$in_y - 0.35}] [expr {$source + 0.3}] [expr {$y + 0.3}]
    }
}
set seg_top [expr {$array_y - 4.0 + 8 * 5.6 + 3.0}]
rect metal2 [expr {$seg_x - 0.4}] [expr {$array_y - 5.0}] [expr {$seg_x + 0.4}] $seg_top

# PORTS
pin VDDI metal3 $vddi_x [expr {$y3 + $q_input + $input_pitch / 2.0}]
pin VSS metal3 $vss_x $y3
pin IN metal2 $input_x $in_y
pin OUT metal3 $out_x [expr {$array_y + 1.5 * $unit_y}]
pin TPLATE metal3 $tplate_x [expr {$array_y + 1.5 * $unit_y}]
pin F metal2 {*}$f_pin
pin GAIN metal3 $gain_x [expr {$y3 - 10}]
pin FOLD metal3 $fold_x [expr {$y3 - 10}]
pin VFB metal2 $seg_x [expr {$seg_top - 0.5}]
pin VBNF metal2 [expr {$right_x - 0.3}] $vbnf_y
pin VBNCF metal2 [expr {$right_x - 0.3}] $vbncf_y
pin VBPF metal3 $vbpf_x [expr {$vbpf_bottom + 5}]
pin VBPCF metal2 [expr {$right_x - 0.3}] $vbpcf_y

# OUTPUT
set handle [open csa_core_nets.txt w]
foreach {name layer x y} $net_names { puts $handle [format "%s %s %.3f %.3f" $name $layer $x $y] }
close $handle
select top cell
gds write csa_core
quit -noprompt
