set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools enc.tcl]
source [file join $root tools inl.tcl]
source [file join $root tools model_fit.tcl]
source [file join $root tools command_bench.tcl]

namespace eval model {
    variable rail_offset 0.1             ;# V, second rail of the output-stage sweep
    variable vfb_drop 1.0                ;# V, VFB lowered for the core sweep so the chain stays in triode
    variable gain_frequency 10e3         ;# Hz, inside the core's mid-band plateau
    variable gain_levels 25
    variable swing 0.8                   ;# V, linear output swing
    variable limits {stage_rms_mv 2.0 chain_rms_pct 2.0 gain_rms_pct 2.0}
    namespace path ::command
}

# NGSPICE
proc model::run_deck {name text} {
    variable folder
    set deck [file join $folder $name.sp]
    spill $deck $text
    return [simulate $deck [file join $folder $name.log]]
}

proc model::table {name} {
    variable folder
    set path [file join $folder $name]
    return [list [enc::read_table $path] $path]
}

proc model::column {table name} {
    lassign $table data path
    return [enc::column $data $name $path]
}

# The sign-off's models and cells go right after a deck's title line.
proc model::with_cells {text cells} {
    set lines [split $text \n]
    return [join [list [lindex $lines 0] {*}$cells {*}[lrange $lines 1 end]] \n]
}

# An existing testbench with the given lines after its title. With the model, its includes
# of the macro's top level and wire loads are left out.
proc model::testbench {name lines {macro transistors}} {
    global root
    set source [split [slurp [file join $root bench $name.sp]] \n]
    set deck [list [lindex $source 0] {*}$lines]
    foreach line [lrange $source 1 end] {
        if {$macro eq "model" && [regexp {^\.include \$ROOT/circuit/} $line]} {
            continue
        }
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    return [join $deck \n]
}

# TRANSISTOR DECKS
proc model::quiescent_deck {} {
    global root
    return [string map [list @ROOT@ $root] {quiescent point of the macro
.include @ROOT@/circuit/csa.spice
.include @ROOT@/circuit/csa_wires.spice
.include @ROOT@/bench/fixture.inc
Xdut VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa
.param cdet=33p cline=10p vfb_offset=1.05 vrail=1.7
.option num_threads=1
.include @ROOT@/bench/quiescent.inc
.control
op
let idd = -i(vdd) - 100u
echo "gain = $&v(xdut.gain)"
echo "f = $&v(xdut.f)"
echo "vbnf = $&v(xdut.vbnf)"
echo "vbncf = $&v(xdut.vbncf)"
echo "vbpf = $&v(xdut.vbpf)"
echo "vbpcf = $&v(xdut.vbpcf)"
echo "fold = $&v(xdut.fold)"
let level = v(in)
echo "in = $&level"
let level = v(ibias)
echo "ibias = $&level"
echo "idd = $&idd"
.endc
.end
}]
}

# GAIN is driven through a resistor in place of the core, with the bias, filter and shifter
# as in the macro, into 100 ohm at two rails.
proc model::stage_deck {point} {
    global root
    variable rail_offset
    set gain [dict get $point gain]
    set vq [dict get $point vq]
    return [string map [list @ROOT@ $root @GAIN@ $gain @VQ@ $vq @FAR@ [expr {$vq + $rail_offset}] \
            @START@ [expr {$gain + 0.15}] @STOP@ [expr {$gain - 1.1}]] {output stage, GAIN to OUT into 100 ohm
.include @ROOT@/circuit/csa_wires.spice
Xfilter VDD VSS IBIAS VBNC VBP VBPC VBNF VBNCF VBPF VBPCF csa_filter
Xshift VDD VSS F OUT DF csa_shift
Xout VDD VSS GAIN OUT A A DF VBO VBC VBB csa_out
Xbias VDD VSS IBIAS VBNC VBP VBPC VBO VBC VBB csa_bias
Xtest VDD VSS TEST TEST_EN TPLATE csa_test
Xwires VSS IN GAIN FOLD A OUT csa_wires
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS 100u
Rtest TEST 0 50
Rtesten TEST_EN 0 50
Rdrive GAIN GSRC 50
Vdrive GSRC 0 @GAIN@
Rline OUT RAIL 100
Vrail RAIL 0 @VQ@
Iprobe 0 F dc 0
.option num_threads=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdrive @START@ @STOP@ -5m
let out_near = v(out)
wrdata stage_near.txt v(gain) out_near v(f)
alter vrail dc = @FAR@
dc vdrive @START@ @STOP@ -5m
let out_far = v(out)
wrdata stage_far.txt v(gain) out_far

* SHIFTER SOURCE RESISTANCE
alter vrail dc = @VQ@
alter vdrive dc = @GAIN@
op
let shift_idle = v(f) - v(out)
set shift_idle = "$&shift_idle"
alter iprobe dc = 100n
op
let rshift = (v(f) - v(out) - $shift_idle)/100n
echo "rshift = $&rshift"
.endc
.end
}]
}

# The core alone, every port but IN held at its quiescent level, FOLD too. The chain's I-V
# comes from a DC sweep of F, its delay from AC on F, and the capacitances on IN from AC on IN
# and on FOLD.
proc model::core_deck {point} {
    set lines [list {core block: chain sweep and capacitances} \
        {Xcore VDD VSS IN OUT F GAIN FOLD TPLATE VFB VBNF VBNCF VBPF VBPCF csa_core} \
        {Vdd VDD 0 {vdd}} {Vss VSS 0 0}]
    foreach {source node} {Vbnf vbnf Vbncf vbncf Vbpf vbpf Vbpcf vbpcf Vgain gain Vf f} {
        lappend lines "$source [string toupper $node] 0 [dict get $point $node]"
    }
    lappend lines "Vout OUT 0 [dict get $point vq]" "Vfb VFB 0 [dict get $point vfb]" \
        "Vfold FOLD 0 [dict get $point fold]" \
        "Vtplate TPLATE 0 0" "Rin IN INSRC 50" "Vin INSRC 0 [dict get $point in]"
    lappend lines {.option num_threads=1} {.control} {set wr_singlescale} {set wr_vecnames} \
        {option numdgt=12}
    set f [dict get $point f]
    lappend lines "dc vf [expr {$f + 0.1}] [expr {$f - 1.2}] -5m" \
        {let chain = i(vf)} {let level = v(f) - v(in)} {wrdata chain_dc.txt level chain}
    lappend lines {alter vf ac = 1} {ac dec 10 1k 100meg} {let transfer = abs(i(vin))} \
        {wrdata chain_ac.txt transfer}
    lappend lines {alter vf ac = 0} {alter vin ac = 1} {ac lin 1 1meg 1meg} \
        {let omega = 2*pi*1e6} \
        {let cf = imag(i(vout))/omega/v(in)} {let ctest = imag(i(vtplate))/omega/v(in)} \
        {let ctotal = imag(-i(vin))/omega/v(in)} \
        {echo "cf = $&cf"} {echo "ctest = $&ctest"} {echo "ctotal = $&ctotal"} \
        {alter vin ac = 0} {alter vfold ac = 1} {ac lin 1 1meg 1meg} \
        {let cfold = imag(i(vin))/(2*pi*1e6)/v(fold)} {echo "cfold = $&cfold"} {.endc} {.end}
    return [join $lines \n]
}

# Closed loop at DC, current into IN and VFB lowered, first mapping current to OUT and then
# reading the core's gain GAIN/IN at each chosen level.
proc model::closed_loop {point title control} {
    global root
    variable vfb_drop
    return [string map [list @ROOT@ $root @VQ@ [dict get $point vq] @TITLE@ $title @CONTROL@ $control \
            @VFB@ [expr {[dict get $point vfb] - $vfb_drop}]] {@TITLE@
.include @ROOT@/circuit/csa.spice
.include @ROOT@/circuit/csa_wires.spice
Xdut VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS 100u
Iinj 0 IN dc 0 ac 1n
Rline OUT RAIL 100
Vrail RAIL 0 @VQ@
Vfb VFB 0 @VFB@
Rtest TEST 0 50
Rtesten TEST_EN 0 50
.option num_threads=1
.control
@CONTROL@
.endc
.end
}]
}

proc model::map_deck {point} {
    return [closed_loop $point {closed loop, current into IN} {set wr_singlescale
set wr_vecnames
option numdgt=12
dc iinj -0.4u 4u 10n
wrdata map.txt v(out)}]
}

proc model::gain_deck {point currents} {
    variable gain_frequency
    return [closed_loop $point {core gain against level} [string map \
            [list @CURRENTS@ [join $currents " "] @F@ $gain_frequency] {echo "level out core_gain fold_ratio" > core_gain.txt
foreach current @CURRENTS@
  alter iinj dc = $current
  op
  let level = v(xdut.gain)
  let out = v(out)
  set level = "$&level"
  set out = "$&out"
  ac lin 1 @F@ @F@
  let ratio = mag(v(xdut.gain)/v(in))
  let fold_ratio = real(v(xdut.fold)/v(xdut.gain))
  echo "$level $out $&ratio $&fold_ratio" >> core_gain.txt
end}]]
}

# MODEL DECK
proc model::card {parameters} {
    set fields {}
    dict for {name value} $parameters {
        lappend fields [format "+ %s=%.10g" $name $value]
    }
    return ".model csa_fitted csa\n[join $fields \n]"
}

# FITS
proc model::fit_stage {point} {
    variable rail_offset
    variable swing
    set vq [dict get $point vq]
    set near [table stage_near.txt]
    set far [table stage_far.txt]
    set gains [column $near v(gain)]
    set near_out [column $near out_near]
    set near_f [column $near v(f)]
    set far_out [column $far out_far]
    if {[column $far v(gain)] ne $gains} {
        error "the two output-stage sweeps do not share their GAIN points"
    }

    # Only the linear part, from just above the quiescent level to just past full scale.
    set deltas {}
    set opens {}
    set resistances {}
    set outs {}
    set shifts {}
    foreach gain $gains v1 $near_out v2 $far_out f $near_f {
        if {$v1 > $vq + 0.05 || $v1 < $vq - $swing - 0.1} {
            continue
        }
        lappend outs [expr {$v1 - $vq}]
        lappend shifts [expr {$f - $v1}]
        set i1 [expr {($v1 - $vq) / 100.0}]
        set i2 [expr {($v2 - $vq - $rail_offset) / 100.0}]
        lappend resistances [expr {-($v2 - $v1) / ($i2 - $i1)}]
        lappend deltas [expr {$gain - [dict get $point gain]}]
        lappend opens $v1 $i1
    }
    if {[llength $deltas] < 20} {
        error "the output stage covers only [llength $deltas] points of the swing"
    }
    set resistances [lsort -real $resistances]
    set rout [lindex $resistances [expr {[llength $resistances] / 2}]]
    if {$rout <= 0.0} {
        error "the output stage shows a negative output resistance ($rout ohm)"
    }
    set levels {}
    foreach {v1 i1} $opens {
        lappend levels [expr {$v1 + $rout * $i1}]
    }
    set coefficients [fit::polynomial $deltas $levels 3]
    set rms [expr {[fit::rms_residual $coefficients $deltas $levels] * 1e3}]
    lassign [fit::polynomial $outs $shifts 1] shift slope
    return [list $coefficients $rout $rms [list [lindex $deltas end] [lindex $deltas 0]] \
        $shift [expr {1.0 + $slope}]]
}

proc model::fit_chain {point temperature} {
    set chain [table chain_dc.txt]
    set levels [column $chain level]
    set currents [column $chain chain]
    set vsg [expr {[dict get $point in] - [dict get $point vfb]}]
    lassign [fit::discharge_chain $levels $currents $vsg [expr {$temperature + 273.15}]] k vt slope rms

    set transfer [table chain_ac.txt]
    set frequencies [column $transfer frequency]
    set magnitudes [column $transfer transfer]
    set half [fit::half_frequency $frequencies $magnitudes]
    set capacitance [fit::ladder_capacitance [lindex $magnitudes 0] $half]
    return [list $k $vt $slope $rms [lindex $magnitudes 0] $capacitance]
}

proc model::level_currents {point} {
    variable gain_levels
    variable swing
    set map [table map.txt]
    set currents [column $map i-sweep]
    set outs [column $map v(out)]
    set vq [dict get $point vq]
    set targets {}
    for {set index 0} {$index < $gain_levels} {incr index} {
        lappend targets [expr {$vq + 0.05 - ($swing + 0.1) * $index / ($gain_levels - 1)}]
    }
    set chosen {}
    foreach target $targets {
        set found {}
        for {set index 1} {$index < [llength $outs]} {incr index} {
            set o0 [lindex $outs [expr {$index - 1}]]
            set o1 [lindex $outs $index]
            if {($o0 - $target) * ($o1 - $target) <= 0.0 && $o0 != $o1} {
                set c0 [lindex $currents [expr {$index - 1}]]
                set c1 [lindex $currents $index]
                set found [expr {$c0 + ($c1 - $c0) * ($target - $o0) / ($o1 - $o0)}]
                break
            }
        }
        if {$found eq {}} {
            error "the closed loop never reaches OUT = [format %.3f $target] V"
        }
        lappend chosen [format %.6e $found]
    }
    return $chosen
}

proc model::fit_core {point} {
    set sweep [table core_gain.txt]
    set deltas {}
    foreach level [column $sweep level] {
        lappend deltas [expr {$level - [dict get $point gain]}]
    }
    set inverse {}
    foreach gain [column $sweep core_gain] {
        if {$gain <= 1.0} {
            error "the core shows a gain of $gain"
        }
        lappend inverse [expr {1.0 / $gain}]
    }
    set coefficients [fit::polynomial $deltas $inverse 6]
    set rms [expr {[fit::rms_residual $coefficients $deltas $inverse] / [lindex $coefficients 0] * 100.0}]
    set ratios [column $sweep fold_ratio]
    set fold [fit::polynomial $deltas $ratios 3]
    return [list $coefficients $rms [lsort -real $deltas] $fold]
}

# MAIN
proc model::main {} {
    global root
    variable folder
    variable limits
    set folder [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set temperature [setting SIGNOFF_TEMP]
    if {![file isfile $netlist]} {
        error "missing file $netlist"
    }
    cd $folder
    set cells [list ".include $header" ".include $netlist"]

    # COMPILED MODEL
    set osdi [file join $folder csa.osdi]
    if {[catch {exec openvaf [file join $root model csa.va] -o $osdi >& [file join $folder openvaf.log]}]
            || ![file isfile $osdi]} {
        error "openvaf did not compile model/csa.va, see [file join $folder openvaf.log]"
    }

    # QUIESCENT POINT
    set log [run_deck quiescent [with_cells [quiescent_deck] $cells]]
    set point [dict create]
    foreach name {vq vfb in gain f fold vbnf vbncf vbpf vbpcf ibias idd} {
        dict set point $name [value $log $name]
    }

    # BLOCK SIMULATIONS
    set log [run_deck stage [with_cells [stage_deck $point] $cells]]
    set rshift [value $log rshift]
    set log [run_deck core [with_cells [core_deck $point] $cells]]
    set cf [value $log cf]
    set ctest [value $log ctest]
    set ctotal [value $log ctotal]
    set cfold [value $log cfold]
    run_deck map [with_cells [map_deck $point] $cells]
    set currents [level_currents $point]
    run_deck core_gain [with_cells [gain_deck $point $currents] $cells]
    set log [run_deck loop [testbench loop $cells]]
    set crossover [expr {[value $log crossover_mhz] * 1e6}]

    # FIT
    lassign [fit_stage $point] stage rout stage_rms stage_range shift track
    lassign [fit_chain $point $temperature] kf vtf slope chain_rms chain_conductance cnode
    lassign [fit_core $point] core core_rms core_range fold
    set cin [expr {$ctotal - $cf - $ctest - $cfold}]
    set stage_gain [expr {[lindex $stage 1] * 100.0 / (100.0 + $rout)}]
    # The testbench's detector and injection capacitor sit on IN with the macro's own.
    set cdet 33e-12
    set cinj 1e-12
    set unity [fit::unity_frequency $crossover [lindex $core 0] $stage_gain \
        [expr {$cf + $cfold * [lindex $fold 0] / $stage_gain}] $chain_conductance \
        [expr {$cf + $cin + $cfold + $ctest + $cdet + $cinj}]]
    set low [expr {max([lindex $stage_range 0], [lindex $core_range 0])}]
    set high [expr {min([lindex $stage_range 1], [lindex $core_range end])}]
    set parameters [dict create \
        vin0 [dict get $point in] vgq [dict get $point gain] \
        a0 [lindex $core 0] a1 [lindex $core 1] a2 [lindex $core 2] a3 [lindex $core 3] a4 [lindex $core 4] \
        a5 [lindex $core 5] a6 [lindex $core 6] dlow $low dhigh $high wu $unity \
        cfold $cfold k0 [lindex $fold 0] k1 [lindex $fold 1] k2 [lindex $fold 2] k3 [lindex $fold 3] \
        e0 [lindex $stage 0] e1 [lindex $stage 1] e2 [lindex $stage 2] e3 [lindex $stage 3] rout $rout \
        cf $cf ctest $ctest cin $cin vshift $shift vout0 [dict get $point vq] track $track rshift $rshift \
        kf $kf vtf $vtf nf $slope cnode $cnode \
        ribias [expr {[dict get $point ibias] / 100e-6}] idd [dict get $point idd]]
    spill [file join $folder csa_fitted.spice] [card $parameters]

    # MODEL AGAINST TRANSISTORS
    run_deck linearity_transistor [testbench linearity $cells]
    file rename -force linearity.txt linearity_transistor.txt
    set wrapper [list ".include $header" {.control} "pre_osdi $osdi" {.endc} \
        ".include [file join $folder csa_fitted.spice]" \
        {.subckt csa VDD VSS IN OUT TEST TEST_EN VFB IBIAS} \
        {Nmodel VDD VSS IN OUT TEST TEST_EN VFB IBIAS csa_fitted} {.ends csa}]
    set model_log [run_deck linearity_model [testbench linearity $wrapper model]]
    file rename -force linearity.txt linearity_model.txt

    set gains {}
    foreach source {transistor model} {
        lassign [inl::read_points [file join $folder linearity_$source.txt]] charges steps
        set small [expr {[value [slurp [file join $folder linearity_$source.log]] gain_mv_fc]}]
        set full [expr {[lindex $steps end] * 1e3 / [lindex $charges end]}]
        dict set gains $source [list $small $full]
        set least [inl::worst [inl::least_squares_deviations $charges $steps]]
        set end [inl::worst [inl::endpoint_deviations $charges $steps]]
        dict set inl $source [expr {$least / $inl::full_scale * 100.0}]
        dict set endpoint $source [expr {$end / $inl::full_scale * 100.0}]
    }

    set lines {}
    lappend lines [format "inl_pct = %.5g" [dict get $inl model]]
    lappend lines [format "inl_endpoint_pct = %.5g" [dict get $endpoint model]]
    lappend lines [format "inl_transistor_pct = %.5g" [dict get $inl transistor]]
    lappend lines [format "inl_difference_pct = %.5g" [expr {abs([dict get $inl model] - [dict get $inl transistor])}]]
    lappend lines [format "gain_error_pct = %.4g" [fit::worst_error_pct [dict get $gains model] [dict get $gains transistor]]]
    foreach source {model transistor} {
        lassign [dict get $gains $source] small full
        lappend lines [format "gain_%s_mv_fc = %.5g" $source $small]
        lappend lines [format "gain_full_%s_mv_fc = %.5g" $source $full]
    }
    lappend lines [format "fit_cf_pf = %.5g" [expr {$cf * 1e12}]]
    lappend lines [format "fit_cin_pf = %.4g" [expr {$cin * 1e12}]]
    lappend lines [format "fit_cfold_pf = %.4g" [expr {$cfold * 1e12}]]
    lappend lines [format "fit_fold_ratio = %.4g" [lindex $fold 0]]
    lappend lines [format "fit_track = %.4g" $track]
    lappend lines [format "fit_rshift_kohm = %.4g" [expr {$rshift / 1e3}]]
    lappend lines [format "fit_core_gain = %.4g" [expr {1.0 / [lindex $core 0]}]]
    lappend lines [format "fit_core_gbw_mhz = %.4g" [expr {$unity / (2.0 * acos(-1)) / 1e6}]]
    lappend lines [format "fit_crossover_mhz = %.4g" [expr {$crossover / 1e6}]]
    lappend lines [format "fit_stage_gain = %.4g" $stage_gain]
    lappend lines [format "fit_rout_ohm = %.4g" $rout]
    lappend lines [format "fit_rf_mohm = %.4g" [expr {1e-6 / $chain_conductance}]]
    lappend lines [format "fit_chain_node_ff = %.4g" [expr {$cnode * 1e15}]]
    lappend lines [format "fit_stage_rms_mv = %.3g" $stage_rms]
    lappend lines [format "fit_chain_rms_pct = %.3g" $chain_rms]
    lappend lines [format "fit_gain_rms_pct = %.3g" $core_rms]
    puts [join $lines \n]

    foreach {name limit} $limits value [list $stage_rms $chain_rms $core_rms] {
        if {$value > $limit} {
            error "fit residual $name is $value, above $limit"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: error: $message"
        exit 1
    }
}
