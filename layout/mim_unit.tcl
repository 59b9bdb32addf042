# REFERENCE MIM UNIT
# One cap_mim_m3_1 unit of the core's size, drawn alone by the kit's generator and extracted
# with capacitance. Magic reports about 12 fF between the plates of such a lone unit on top of
# the device, which the kit's MIM model already holds, so the testbenches measure this unit to
# tell that term apart from the core's wiring.
set mim {w 11.26 l 11.26}
set out_dir build/layout
file mkdir $out_dir
cd $out_dir

# A cell left by an earlier run would be loaded instead of drawn.
file delete -force mim_unit.mag mim_unit.ext mim_unit.spice mim_unit.raw.spice
drc off
load mim_unit
units internal
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit {*}$mim
select cell unit
flatten -doinplace
select clear

# PORTS
# The generator draws the unit from its lower left corner, with the top plate's contact at
# its centre and the bottom plate around it.
select top cell
lassign [box values] x0 y0 x1 y1
set xc [expr {($x0 + $x1) / 2}]
set yc [expr {($y0 + $y1) / 2}]
box values [expr {$xc - 5}] [expr {$yc - 5}] [expr {$xc + 5}] [expr {$yc + 5}]
label TOP c metal4
port make
box values [expr {$x0 + 15}] [expr {$yc - 5}] [expr {$x0 + 25}] [expr {$yc + 5}]
label BOT c metal3
port make
save mim_unit

# EXTRACTION
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o mim_unit.raw.spice

# The substrate node is left out of the port list by ext2spice; it becomes the third port.
set handle [open mim_unit.raw.spice r]
set text [read $handle]
close $handle
if {![regsub {\.subckt mim_unit TOP BOT\n} $text ".subckt mim_unit TOP BOT VSUBS\n" text]} {
    puts stderr "mim_unit: unexpected extraction header"
    exit 1
}
if {![regexp {\nX\S* TOP BOT sky130_fd_pr__cap_mim_m3_1 } $text]} {
    puts stderr "mim_unit: no MIM device between TOP and BOT"
    exit 1
}
set handle [open mim_unit.spice w]
puts -nonewline $handle $text
close $handle
quit -noprompt
