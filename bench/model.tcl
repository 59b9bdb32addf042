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
    variable small_charge 100e-15        ;# C, step of the rise and 10 pF comparison
    variable small_detector 10p          ;# low end of the phase-margin row's detectors
    variable limits {stage_rms_mv 2.0 chain_rms_pct 2.0}
    namespace path ::command
}

# MACRO
# Every deck of this testbench places the macro, its blocks or the model from this section,
# so a change of the macro's pins is made here alone.
namespace eval model {
    variable pins {VDD VSS VDDI IN OUT TEST TEST_EN VFB VREF IBIAS}
}

proc model::macro {} {
    variable pins
    return "Xdut [join $pins] csa"
}

# Pin sources of the decks that do without the fixture, by the net each one drives. VDDI
# and VREF sit at their quiescent levels, VDDI as the board's filter holds it over a pulse.
proc model::supplies {point} {
    return [dict create \
        VDD {Vdd VDD 0 {vdd}} \
        VSS {Vss VSS 0 0} \
        VDDI "Vddi VDDI 0 [dict get $point vddi]" \
        VREF "Vref VREF 0 [dict get $point vq]" \
        IBIAS {Ibias VDD IBIAS 100u} \
        TEST {Rtest TEST 0 50} \
        TEST_EN {Rtesten TEST_EN 0 50}]
}

# The servo's capacitor node held at its quiescent level, so that a DC point away from the
# quiescent OUT keeps the shift it has during a pulse. The prefix is the path of the macro's
# instance, empty for a deck of the blocks themselves.
proc model::servo_hold {point prefix} {
    return [list "Rhold ${prefix}xservo.trim HOLD 1" "Vhold HOLD 0 [dict get $point trim]"]
}

# Instance lines of the macro's top netlist, by instance name.
proc model::blocks {} {
    global root
    set blocks [dict create]
    set inside 0
    foreach line [split [slurp [file join $root circuit csa.spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+csa\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X\S+} $line name]} {
            dict set blocks $name $line
        }
    }
    foreach name {Xcore Xout Xservo} {
        if {![dict exists $blocks $name]} {
            error "circuit/csa.spice holds no $name"
        }
    }
    return $blocks
}

# The compiled model in place of the macro's subcircuit. The looser voltage and current
# tolerances keep the step decks from collapsing to femtosecond time steps before the charge
# arrives, which both the trapezoidal rule (ff_cold) and Gear (tt, ss_hot) did.
proc model::behavioural {header osdi card} {
    variable pins
    return [list ".include $header" {.option vntol=1e-5 abstol=1e-10} {.control} "pre_osdi $osdi" {.endc} \
        ".include $card" ".subckt csa [join $pins]" "Nmodel [join $pins] csa_fitted" {.ends csa}]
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

# The part of an existing testbench before its own control block, under a new title and, if
# given, with another detector.
proc model::bench_setup {name title lines {macro transistors} {detector {}}} {
    set setup [list $title {*}$lines]
    set deck [split [testbench $name $lines $macro] \n]
    foreach line [lrange $deck [expr {[llength $lines] + 1}] end] {
        if {[regexp -nocase {^\.control} $line]} {
            break
        }
        lappend setup $line
    }
    return [split [with_detector [join $setup \n] $detector] \n]
}

# A deck with its detector changed on its .param line, or as it is for none.
proc model::with_detector {text detector} {
    if {$detector eq ""} {
        return $text
    }
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s} $line]} {
            incr changed [regsub -nocase {(\s)cdet\s*=\s*\S+} $line "\\1cdet=$detector" line]
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "the deck sets cdet $changed times instead of once"
    }
    return [join $lines \n]
}

# TRANSISTOR DECKS
# The quiescent point in the fixture, then VFB's source impedance from a current into the pin
# and the servo's closed-loop response from VREF to OUT.
proc model::quiescent_deck {cells} {
    return [join [bench_setup linearity {quiescent point of the macro} $cells] \n]\n[string trimleft {
Ivfb 0 VFB dc 0 ac 0
.save all
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let iddi = -i(vddi)
let idd = -i(vdd) - 100u - iddi
echo "gain = $&v(xdut.gain)"
echo "f = $&v(xdut.f)"
echo "trim = $&v(xdut.xservo.trim)"
echo "vddi = $&v(vddi)"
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
echo "iddi = $&iddi"

alter ivfb ac = 1
ac dec 20 10 10meg
let vfb_impedance = mag(v(vfb))
wrdata vfb_ac.txt vfb_impedance

alter ivfb ac = 0
alter vref ac = 1
ac dec 20 10m 10k
let servo_gain = mag(v(out)/v(vref))
wrdata servo_ac.txt servo_gain
.endc
.end
}]
}

# GAIN is driven through a resistor in place of the core, with the bias, filter and shifter
# as in the macro, into 100 ohm at two rails. The sweep runs from above the stage's upper
# limit down to 0 V, past its lower one.
proc model::stage_deck {point} {
    global root
    variable rail_offset
    set gain [dict get $point gain]
    set vq [dict get $point vq]
    set lines [list {output stage, GAIN to OUT into 100 ohm} ".include $root/circuit/csa_wires.spice"]
    dict for {name line} [blocks] {
        if {$name ne "Xcore"} {
            lappend lines $line
        }
    }
    lappend lines {*}[dict values [supplies $point]] {*}[servo_hold $point {}]
    return [join $lines \n]\n[string map [list @GAIN@ $gain @VQ@ $vq @FAR@ [expr {$vq + $rail_offset}] \
            @START@ [expr {$gain + 0.6}]] {Rdrive GAIN GSRC 50
Vdrive GSRC 0 @GAIN@
Rline OUT RAIL 100
Vrail RAIL 0 @VQ@
Iprobe 0 F dc 0
.option num_threads=1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vdrive @START@ 0 -5m
let out_near = v(out)
wrdata stage_near.txt v(gain) out_near v(f)
alter vrail dc = @FAR@
dc vdrive @START@ 0 -5m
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

# The core block with every port but IN and those named free held at its quiescent level.
proc model::core_block {point title free} {
    set core [dict get [blocks] Xcore]
    set lines [list $title $core]
    set held [dict merge $point [dict create out [dict get $point vq] tplate 0]]
    foreach net [lrange $core 1 end-1] {
        set name [string tolower $net]
        if {$net eq "IN"} {
            lappend lines "Rin IN INSRC 50" "Vin INSRC 0 [dict get $point in]"
        } elseif {$net in $free} {
            continue
        } elseif {[dict exists [supplies $point] $net]} {
            lappend lines [dict get [supplies $point] $net]
        } elseif {[dict exists $held $name]} {
            lappend lines "V$name $net 0 [dict get $held $name]"
        } else {
            error "no quiescent level for the core's net $net"
        }
    }
    return $lines
}

# The core alone, FOLD held too. The chain's I-V comes from a DC sweep of F, its delay from
# AC on F, and the capacitances on IN from AC on IN and on FOLD.
proc model::core_deck {point} {
    set lines [core_block $point {core block: chain sweep and capacitances} {}]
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

# The core with FOLD free and GAIN held: the fold node's direct response to IN, and the
# core's output current against IN.
proc model::fold_deck {point} {
    set in [dict get $point in]
    set lines [core_block $point {core block: fold node and output current against IN} FOLD]
    lappend lines {.option num_threads=1} {.control} {set wr_singlescale} {set wr_vecnames} \
        {option numdgt=12} {alter vin ac = 1} {ac dec 20 100k 1g} {let fold_gain = mag(v(fold)/v(in))} \
        {let fold_phase = ph(v(fold)/v(in))} {wrdata fold_ac.txt fold_gain fold_phase} \
        "dc vin [expr {$in - 0.02}] [expr {$in + 0.02}] 1m" "let level = v(in) - $in" \
        {let core_current = i(vgain)} {wrdata input_dc.txt level core_current} {.endc} {.end}
    return [join $lines \n]
}

# Closed loop at DC, current into IN, the servo held and VFB lowered by a source on the pin,
# which overrides the decay bias. It first maps current to OUT and then reads the core's gain
# GAIN/IN at each chosen level.
proc model::closed_loop {point title control} {
    global root
    variable vfb_drop
    set lines [list $title ".include $root/circuit/csa.spice" ".include $root/circuit/csa_wires.spice" \
        [macro] {*}[dict values [supplies $point]] {*}[servo_hold $point xdut.]]
    return [join $lines \n]\n[string map [list @VQ@ [dict get $point vq] @CONTROL@ $control \
            @VFB@ [expr {[dict get $point vfb] - $vfb_drop}]] {Iinj 0 IN dc 0 ac 1n
Rline OUT RAIL 100
Vrail RAIL 0 @VQ@
Vfb VFB 0 @VFB@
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

# The linearity testbench's set-up with one small step, for the rise time and the peak gain.
proc model::step_deck {lines macro detector amplitude} {
    set setup [bench_setup linearity {small step: rise time and peak gain} $lines $macro $detector]
    return [join $setup \n]\n[string map [list @AMPLITUDE@ $amplitude] [string trimleft {
.control
set sentinel = 1e9
alter @vcharge[pwl] = [ 0 0 1u 0 1.001u @AMPLITUDE@ ]
tran 0.1n 3u 0 0.5n
let base = $sentinel
let low = $sentinel
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=3u
if base >= $sentinel | low >= $sentinel
  echo "small step not measured"
  quit 1
end
let step = base - low
if step <= 0
  echo "no small step"
  quit 1
end
let lvl10 = base - 0.1*step
let lvl90 = base - 0.9*step
let t10 = $sentinel
let t90 = $sentinel
meas tran t10 when v(out)=lvl10 fall=1 from=1u
meas tran t90 when v(out)=lvl90 fall=1 from=1u
if t10 >= $sentinel | t90 >= $sentinel
  echo "rise of the small step not measured"
  quit 1
end
let rise_ns = (t90 - t10)*1e9
echo "step_v = $&step"
echo "rise_ns = $&rise_ns"
.endc
.end
}]]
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
    set near [table stage_near.txt]
    set far [table stage_far.txt]
    set gains [column $near v(gain)]
    if {[column $far v(gain)] ne $gains} {
        error "the two output-stage sweeps do not share their GAIN points"
    }
    return [fit::output_stage $gains [column $near out_near] [column $near v(f)] [column $far out_far] \
        [dict get $point vq] $rail_offset [dict get $point gain] $swing]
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
    set chosen [fit::level_currents [column $map i-sweep] [column $map v(out)] [dict get $point vq] \
        $swing $gain_levels]
    return [lmap current $chosen {format %.6e $current}]
}

# Gain from IN to FOLD at the sweep's first point and its pole (rad/s). FOLD falls as IN
# rises, so the phase there must be near 180 degrees.
proc model::fit_fold {} {
    set sweep [table fold_ac.txt]
    set frequencies [column $sweep frequency]
    set gains [column $sweep fold_gain]
    set phase [lindex [column $sweep fold_phase] 0]
    if {abs(abs($phase) - acos(-1)) > 0.1} {
        error "FOLD does not move against IN at [lindex $frequencies 0] Hz (phase $phase rad)"
    }
    set pole [fit::half_frequency $frequencies $gains [expr {sqrt(0.5)}]]
    return [list [lindex $gains 0] [expr {2.0 * acos(-1) * $pole}]]
}

# The servo's closed loop from VREF to OUT: the sweep's first frequency, the value there
# and the time constant.
proc model::fit_servo {} {
    set sweep [table servo_ac.txt]
    set frequencies [column $sweep frequency]
    return [list [lindex $frequencies 0] {*}[fit::one_pole $frequencies [column $sweep servo_gain]]]
}

# Resistance and capacitance that the decay bias shows at VFB.
proc model::fit_decay_bias {} {
    set sweep [table vfb_ac.txt]
    lassign [fit::one_pole [column $sweep frequency] [column $sweep vfb_impedance]] resistance time
    return [list $resistance [expr {$time / $resistance}]]
}

proc model::fit_input {} {
    set sweep [table input_dc.txt]
    return [fit::exponential_slope [column $sweep level] [column $sweep core_current]]
}

# The fold ratio read in the closed loop holds the direct path as well, kin times 1/A, which
# is taken off before its fit.
proc model::fit_core {point {kin 0.0}} {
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
    set ratios [lmap ratio [column $sweep fold_ratio] value $inverse {expr {$ratio - $kin * $value}}]
    set fold [fit::polynomial $deltas $ratios 3]
    return [list $coefficients $rms [lsort -real $deltas] $fold]
}

# MAIN
proc model::main {} {
    global root
    variable folder
    variable limits
    variable small_charge
    variable small_detector
    set folder [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set temperature [setting SIGNOFF_TEMP]
    if {![file isfile $netlist]} {
        error "missing file $netlist"
    }
    cd $folder
    set cells [list ".include $header" ".include $netlist"]

    # BENCH CAPACITORS
    # The loop testbench's detector and the fixture's injection capacitor sit on IN with the
    # macro's own capacitance when the crossover is measured.
    set cdet [fit::deck_parameter [slurp [file join $root bench loop.sp]] cdet]
    set cinj [fit::element_value [slurp [file join $root bench fixture.inc]] Cinj]
    set detector [fit::deck_parameter [slurp [file join $root bench linearity.sp]] cdet]

    # COMPILED MODEL
    set osdi [file join $folder csa.osdi]
    if {[catch {exec openvaf [file join $root model csa.va] -o $osdi >& [file join $folder openvaf.log]}]
            || ![file isfile $osdi]} {
        error "openvaf did not compile model/csa.va, see [file join $folder openvaf.log]"
    }

    # QUIESCENT POINT
    set log [run_deck quiescent [quiescent_deck $cells]]
    set point [dict create]
    foreach name {vq vfb in gain f trim vddi fold vbnf vbncf vbpf vbpcf ibias idd iddi} {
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
    run_deck fold [with_cells [fold_deck $point] $cells]
    run_deck map [with_cells [map_deck $point] $cells]
    set currents [level_currents $point]
    run_deck core_gain [with_cells [gain_deck $point $currents] $cells]
    set log [run_deck loop [testbench loop $cells]]
    set crossover [expr {[value $log crossover_mhz] * 1e6}]
    set margin [value $log pm_deg]
    set log [run_deck loop_small [with_detector [testbench loop $cells] $small_detector]]
    set small_crossover [expr {[value $log crossover_mhz] * 1e6}]
    set small_margin [value $log pm_deg]

    # FIT
    lassign [fit_stage $point] stage rout stage_rms stage_range shift track out_low out_high
    set stage_rms [expr {$stage_rms * 1e3}]
    lassign [fit_chain $point $temperature] kf vtf slope chain_rms chain_conductance cnode
    lassign [fit_fold] kin fold_pole
    set curve [fit_input]
    lassign [fit_servo] servo_start servo_low servo_time
    lassign [fit_decay_bias] rvfb cvfb
    lassign [fit_core $point $kin] core core_rms core_range fold
    set cin [expr {$ctotal - $cf - $ctest - $cfold}]
    set stage_gain [expr {[lindex $stage 1] * 100.0 / (100.0 + $rout)}]
    set input [expr {$cf + $cin + $cfold + $ctest + $cinj}]
    set small_input [expr {$input + [fit::spice_number $small_detector]}]
    set loop [dict create inverse_gain [lindex $core 0] stage_gain $stage_gain \
        feedback_cap [expr {$cf + $cfold * [lindex $fold 0] / $stage_gain}] chain $chain_conductance \
        input_cap [expr {$input + $cdet}] miller_cap [expr {$cfold * $kin}] miller_pole $fold_pole]
    lassign [fit::loop_fit $crossover $margin $small_crossover $loop $small_input] unity second extra
    if {$cin + $extra <= 0.0} {
        error "the loop asks for [expr {$extra * 1e12}] pF on IN, more than the core block shows"
    }
    set small_model [fit::margin_deg [fit::loop_gain $unity $second \
        [dict replace $loop input_cap [expr {$small_input + $extra}]] $small_crossover]]
    lassign [fit::common_range $stage_range [list [lindex $core_range 0] [lindex $core_range end]]] low high
    lassign [fit::servo_constants $servo_start $servo_low $servo_time $track] servo_gain servo_integrator
    set parameters [dict create \
        vsgin [expr {[dict get $point vddi] - [dict get $point in]}] vgq [dict get $point gain] \
        a0 [lindex $core 0] a1 [lindex $core 1] a2 [lindex $core 2] a3 [lindex $core 3] a4 [lindex $core 4] \
        a5 [lindex $core 5] a6 [lindex $core 6] dlow $low dhigh $high wu $unity wp $second vcurve $curve \
        cfold $cfold kin $kin wf $fold_pole k0 [lindex $fold 0] k1 [lindex $fold 1] k2 [lindex $fold 2] k3 [lindex $fold 3] \
        e0 [lindex $stage 0] e1 [lindex $stage 1] e2 [lindex $stage 2] e3 [lindex $stage 3] rout $rout \
        vlow $out_low vhigh $out_high \
        cf $cf ctest $ctest cin [expr {$cin + $extra}] vshift $shift vout0 [dict get $point vq] track $track rshift $rshift \
        aservo $servo_gain tservo $servo_integrator \
        vsgrep [expr {[dict get $point f] - [dict get $point vfb]}] rvfb $rvfb cvfb $cvfb \
        kf $kf vtf $vtf nf $slope cnode $cnode \
        ribias [expr {[dict get $point ibias] / 100e-6}] idd [dict get $point idd] \
        iddi [dict get $point iddi]]
    set card [file join $folder csa_fitted.spice]
    spill $card [card $parameters]
    set wrapper [behavioural $header $osdi $card]

    # LINEARITY
    run_deck linearity_transistor [testbench linearity $cells]
    file rename -force linearity.txt linearity_transistor.txt
    run_deck linearity_model [testbench linearity $wrapper model]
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

    # SMALL STEP
    # 100 fC at the linearity testbench's detector and at 10 pF, where the loop has the
    # least margin and the step overshoots.
    set amplitude [expr {$small_charge / $cinj}]
    foreach size [list {} $small_detector] label {bench small} {
        foreach source {transistor model} lines [list $cells $wrapper] {
            set log [run_deck step_${source}_$label [step_deck $lines $source $size $amplitude]]
            dict set rises $label $source [value $log rise_ns]
            dict set peaks $label $source [expr {[value $log step_v] * 1e3 / ($small_charge * 1e15)}]
        }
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
    lappend lines [format "rise_error_pct = %.4g" [fit::worst_error_pct \
        [list [dict get $rises bench model]] [list [dict get $rises bench transistor]]]]
    lappend lines [format "rise_error_10p_pct = %.4g" [fit::worst_error_pct \
        [list [dict get $rises small model]] [list [dict get $rises small transistor]]]]
    lappend lines [format "gain_error_10p_pct = %.4g" [fit::worst_error_pct \
        [list [dict get $peaks small model]] [list [dict get $peaks small transistor]]]]
    foreach source {model transistor} {
        lappend lines [format "rise_%s_ns = %.4g" $source [dict get $rises bench $source]]
        lappend lines [format "rise_10p_%s_ns = %.4g" $source [dict get $rises small $source]]
        lappend lines [format "gain_10p_%s_mv_fc = %.5g" $source [dict get $peaks small $source]]
    }
    lappend lines [format "fit_detector_pf = %.4g" [expr {$detector * 1e12}]]
    lappend lines [format "fit_cf_pf = %.5g" [expr {$cf * 1e12}]]
    lappend lines [format "fit_cin_pf = %.4g" [expr {$cin * 1e12}]]
    lappend lines [format "fit_cin_loop_pf = %.4g" [expr {$extra * 1e12}]]
    lappend lines [format "fit_cfold_pf = %.4g" [expr {$cfold * 1e12}]]
    lappend lines [format "fit_fold_ratio = %.4g" [lindex $fold 0]]
    lappend lines [format "fit_fold_gain = %.4g" $kin]
    lappend lines [format "fit_input_curve_mv = %.4g" [expr {$curve * 1e3}]]
    lappend lines [format "fit_fold_pole_mhz = %.4g" [expr {$fold_pole / (2.0 * acos(-1)) / 1e6}]]
    lappend lines [format "fit_track = %.4g" $track]
    lappend lines [format "fit_rshift_kohm = %.4g" [expr {$rshift / 1e3}]]
    lappend lines [format "fit_servo_ms = %.4g" [expr {$servo_time * 1e3}]]
    lappend lines [format "fit_servo_gain = %.4g" [expr {$servo_low / (1.0 - $servo_low)}]]
    lappend lines [format "fit_vfb_level_v = %.4g" [dict get $point vfb]]
    lappend lines [format "fit_vfb_mohm = %.4g" [expr {$rvfb / 1e6}]]
    lappend lines [format "fit_vfb_pf = %.4g" [expr {$cvfb * 1e12}]]
    lappend lines [format "fit_core_gain = %.4g" [expr {1.0 / [lindex $core 0]}]]
    lappend lines [format "fit_core_gbw_mhz = %.4g" [expr {$unity / (2.0 * acos(-1)) / 1e6}]]
    lappend lines [format "fit_second_pole_mhz = %.4g" [expr {$second / (2.0 * acos(-1)) / 1e6}]]
    lappend lines [format "fit_crossover_mhz = %.4g" [expr {$crossover / 1e6}]]
    lappend lines [format "fit_margin_deg = %.4g" $margin]
    lappend lines [format "fit_crossover_10p_mhz = %.4g" [expr {$small_crossover / 1e6}]]
    lappend lines [format "fit_margin_10p_deg = %.4g" $small_margin]
    lappend lines [format "fit_margin_10p_model_deg = %.4g" $small_model]
    lappend lines [format "fit_stage_gain = %.4g" $stage_gain]
    lappend lines [format "fit_rout_ohm = %.4g" $rout]
    lappend lines [format "fit_out_low_v = %.4g" $out_low]
    lappend lines [format "fit_out_high_v = %.4g" $out_high]
    lappend lines [format "fit_rf_mohm = %.4g" [expr {1e-6 / $chain_conductance}]]
    lappend lines [format "fit_chain_node_ff = %.4g" [expr {$cnode * 1e15}]]
    lappend lines [format "fit_stage_rms_mv = %.3g" $stage_rms]
    lappend lines [format "fit_chain_rms_pct = %.3g" $chain_rms]
    lappend lines [format "fit_gain_rms_pct = %.3g" $core_rms]
    puts [join $lines \n]

    foreach {name limit} $limits value [list $stage_rms $chain_rms] {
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
