namespace eval dilvec::reference {
    variable low_a 1e-8       ;# bracket of the PTAT current
    variable high_a 1e-2
    variable k_low 0.0        ;# bracket of the multiplier ratio R1/R2
    variable k_high 1.5
}

proc dilvec::reference::Resistor {models w_um l_um temp_c} {
    return [dict get [dilvec::output::rppd [dict get $models rppd] $w_um $l_um $temp_c] ohm]
}

# Bisection of a falling function on a logarithmic bracket
proc dilvec::reference::Falling {function low high what} {
    if {[{*}$function $low] <= 0.0 || [{*}$function $high] >= 0.0} {
        dilvec::fail "no $what between [format %.3g $low] and [format %.3g $high]"
    }
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$function $middle] > 0.0} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high / $low < 1.0 + 1e-12} break
    }
    return [expr {sqrt($low * $high)}]
}

# PTAT CORE
# VBE of Q1 at the branch current against VBE of one of the ratio devices
# at its share, both from the kit's VBIC card with emitter resistance, high
# injection and self-heating, each at zero base-collector voltage.
proc dilvec::reference::delta_vbe {device temp_c current ratio} {
    set one [dilvec::hbt::operating_point $device $current $temp_c 0.8 0.8]
    set share [dilvec::hbt::operating_point $device [expr {$current / $ratio}] $temp_c 0.8 0.8]
    return [expr {[dict get $one vbe] - [dict get $share vbe]}]
}

# The hand value VT ln(N)/R
proc dilvec::reference::hand {temp_c ratio ohm} {
    set vt [dilvec::hbt::thermal_voltage [dilvec::hbt::kelvin $temp_c]]
    return [expr {$vt * log($ratio) / $ohm}]
}

# Branch current where the VBE difference equals the drop across R at the
# corner's temperature and rppd. The base currents are neglected.
proc dilvec::reference::current {models geometry corner} {
    variable low_a
    variable high_a
    set temp [dict get $corner temp]
    set device [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] 1 $temp]
    set ratio [dict get $geometry ratio]
    set ohm [Resistor $models [dict get $geometry r_w_um] [dict get $geometry r_l_um] $temp]
    set balance [list apply {{device temp ratio ohm current} {
        expr {[dilvec::reference::delta_vbe $device $temp $current $ratio] - $current * $ohm}
    }} $device $temp $ratio $ohm]
    set current [Falling $balance $low_a $high_a "PTAT current at corner [dict get $corner name]"]
    return [dict create current $current ohm $ohm hand [hand $temp $ratio $ohm] \
        delta_vbe [expr {$current * $ohm}]]
}

# BASE BIAS
# The feed of units DAC units runs down through RB into a VBE multiplier,
# whose transistor takes all but the VBE/R2 of its divider. BIAS is the
# multiplier's (1 + R1/R2) VBE plus the drop across RB, and the emitter of
# the vga pairs sits one pair VBE below it at half the corner's full scale.
proc dilvec::reference::bias_point {models geometry corner i_ref full nx} {
    set temp [dict get $corner temp]
    set vcc [dict get $corner vdd]
    set device [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] 1 $temp]
    set feed [expr {[dict get $geometry units] * $i_ref}]
    set r2 [Resistor $models [dict get $geometry divider_w_um] [dict get $geometry r2_l_um] $temp]
    set r1 [Resistor $models [dict get $geometry divider_w_um] [dict get $geometry r1_l_um] $temp]
    set rb [Resistor $models [dict get $geometry rb_w_um] [dict get $geometry rb_l_um] $temp]

    set vbe 0.8
    set settled 0
    for {set pass 0} {$pass < 50 && !$settled} {incr pass} {
        set collector [expr {$feed - $vbe / $r2}]
        if {$collector <= 0.0} {
            dilvec::fail [format "the divider of the base bias takes the whole feed of %.1f uA at corner %s" \
                [expr {$feed * 1e6}] [dict get $corner name]]
        }
        set top [expr {$vbe * (1.0 + $r1 / $r2)}]
        set next [dict get [dilvec::hbt::operating_point $device $collector $temp $vbe $top] vbe]
        set settled [expr {abs($next - $vbe) < 1e-9}]
        set vbe $next
    }
    if {!$settled} {
        dilvec::fail "the VBE of the base bias's multiplier has not settled at corner [dict get $corner name]"
    }
    set collector [expr {$feed - $vbe / $r2}]
    set top [expr {$vbe * (1.0 + $r1 / $r2)}]
    set bias [expr {$top + $feed * $rb}]

    set pair [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] $nx $temp]
    set point [dilvec::hbt::operating_point $pair [expr {$full / 2.0}] $temp $bias $vcc]
    return [dict create bias $bias emitter [expr {$bias - [dict get $point vbe]}] multiplier $top \
        vbe $vbe collector $collector feed $feed r1 $r1 r2 $r2 rb $rb pair_vbe [dict get $point vbe]]
}

# SIZING
# R of the PTAT core for one DAC unit at the nominal corner. Then the base
# bias: R2 for its divider current, and for each ratio k = R1/R2 the RB that
# puts the emitter at emitter_v at the nominal corner. k is chosen so that
# the emitter sits equally high at the two other corners, where VBE and the
# PTAT drop pull it apart.
proc dilvec::reference::size {design kit_root rules limits nominal nx} {
    variable k_low
    variable k_high
    dict with design {}
    set codes [expr {(1 << $dac_bits) - 1}]
    set unit [expr {$dac_full_scale_ma * 1e-3 / $codes}]
    set corners [dict create]
    set models [dict create]
    dict for {name corner} [dict get $limits corners] {
        dict set corners $name [dict merge $corner [dict create name $name]]
        dict set models $name [dilvec::size::models $kit_root [dict get $corners $name]]
    }
    set home [dict get $nominal name]
    set extremes [lsearch -all -inline -not -exact [dict keys $corners] $home]
    if {[llength $extremes] != 2} {
        dilvec::fail "the base bias is balanced between two corners besides $home, the limits give [llength $extremes]"
    }

    # PTAT resistor
    set own [dict get $models $home]
    set temp [dict get $nominal temp]
    set device [dilvec::hbt::device [dict get $own card] [dict get $own multipliers] 1 $temp]
    set needed [expr {[delta_vbe $device $temp $unit $ref_ratio] / $unit}]
    set r_length [dilvec::output::rppd_length [dict get $own rppd] $ref_r_width_um $needed $rules]
    set geometry [dict create ratio $ref_ratio r_w_um $ref_r_width_um r_l_um $r_length \
        units $bias_feed_units rb_w_um $bias_rb_width_um divider_w_um $bias_divider_width_um]

    set reference [dict create]
    dict for {name corner} $corners {
        dict set reference $name [current [dict get $models $name] $geometry $corner]
    }
    set full [dict create]
    dict for {name corner} $corners {
        dict set full $name [expr {$dac_full_scale_ma * 1e-3 * [dict get $reference $name current] \
            / [dict get $reference $home current]}]
    }

    # Divider at the nominal corner, with the multiplier's VBE from a first point
    set i_home [dict get $reference $home current]
    set feed [expr {$bias_feed_units * $i_home}]
    set divider [expr {$bias_divider_ua * 1e-6}]
    if {$divider >= $feed} {
        dilvec::fail [format "the divider current of %.1f uA is not below the feed of %.1f uA" \
            [expr {$divider * 1e6}] [expr {$feed * 1e6}]]
    }
    set first [dilvec::hbt::operating_point $device [expr {$feed - $divider}] $temp 0.8 1.2]
    set r2_ohm [expr {[dict get $first vbe] / $divider}]
    dict set geometry r2_l_um [dilvec::output::exact_length [dict get $own rppd] $bias_divider_width_um $r2_ohm]

    set spread [list apply {{design models geometry corners reference full nx home extremes k} {
        set geometry [dilvec::reference::Balance $design $models $geometry $corners $reference $full $nx $home $k]
        lassign $extremes one other
        set a [dilvec::reference::bias_point [dict get $models $one] $geometry \
            [dict get $corners $one] [dict get $reference $one current] [dict get $full $one] $nx]
        set b [dilvec::reference::bias_point [dict get $models $other] $geometry \
            [dict get $corners $other] [dict get $reference $other current] [dict get $full $other] $nx]
        expr {[dict get $a emitter] - [dict get $b emitter]}
    }} $design $models $geometry $corners $reference $full $nx $home $extremes]
    # Above k_top the multiplier alone lifts the emitter past its target and RB would be negative
    dict set geometry r1_l_um 1.0
    dict set geometry rb_l_um 1.0
    set alone [bias_point $own $geometry $nominal $i_home [dict get $full $home] $nx]
    set k_top [expr {([dict get $design emitter_v] + [dict get $alone pair_vbe]) / [dict get $alone vbe] - 1.0}]
    set upper [expr {min($k_high, 0.95 * $k_top)}]
    set low [{*}$spread $k_low]
    set high [{*}$spread $upper]
    if {$low * $high > 0.0} {
        dilvec::fail [format "no multiplier ratio between %g and %.3g puts the emitter equally high at %s and %s" \
            $k_low $upper {*}$extremes]
    }
    set a $k_low
    set b $upper
    for {set pass 0} {$pass < 60} {incr pass} {
        set k [expr {($a + $b) / 2.0}]
        set value [{*}$spread $k]
        if {($value > 0.0) == ($low > 0.0)} {
            set a $k
            set low $value
        } else {
            set b $k
        }
    }
    set k [expr {($a + $b) / 2.0}]
    set geometry [Balance $design $models $geometry $corners $reference $full $nx $home $k]

    # Lengths on the grid, and the figures of the drawn sizes
    set grid [dict get $rules grid]
    foreach key {r1_l_um r2_l_um rb_l_um} {
        set length [dilvec::kit::snap [dict get $geometry $key] $grid]
        if {$length < [dict get $rules rppd_min_l_um]} {
            dilvec::fail "the base bias needs an rppd of [format %.3f $length] um, below the kit's minimum length"
        }
        dict set geometry $key $length
    }
    set points [dict create]
    dict for {name corner} $corners {
        set model [dict get $models $name]
        dict set points $name [bias_point $model $geometry $corner \
            [dict get $reference $name current] [dict get $full $name] $nx]
    }
    set cmim [dilvec::output::cmim_model $kit_root [dict get $nominal cap]]
    set side [dilvec::output::cmim_side $cmim [expr {$bias_decouple_ff * 1e-15}] $rules]

    set keys [dict create \
        ref.npn.nx 1 \
        ref.ratio $ref_ratio \
        ref.r.w_um [format %.3f $ref_r_width_um] \
        ref.r.l_um [format %.3f $r_length] \
        ref.r.ohm [format %.2f [dict get $reference $home ohm]] \
        ref.mirror.w_um [format %.2f $ref_mirror_w_um] \
        ref.mirror.l_um [format %.2f $ref_mirror_l_um] \
        ref.mirror.fingers $ref_mirror_fingers \
        ref.pull.w_um [format %.2f $ref_pull_w_um] \
        ref.pull.l_um [format %.2f $ref_pull_l_um] \
        ref.sense.w_um [format %.2f $ref_sense_w_um] \
        ref.sense.l_um [format %.2f $ref_sense_l_um] \
        ref.kick.w_um [format %.2f $ref_kick_w_um] \
        ref.kick.l_um [format %.2f $ref_kick_l_um] \
        ref.unit_ua [format %.4f [expr {$unit * 1e6}]]]
    dict for {name entry} $reference {
        dict set keys ref.current.${name}_ua [format %.4f [expr {[dict get $entry current] * 1e6}]]
        dict set keys ref.hand.${name}_ua [format %.4f [expr {[dict get $entry hand] * 1e6}]]
        dict set keys ref.supply.${name}_ua [format %.2f [expr {[Units $bias_feed_units] * [dict get $entry current] * 1e6}]]
    }
    dict set keys bias.mirror.w_um [format %.2f $bias_mirror_w_um]
    dict set keys bias.mirror.l_um [format %.2f $bias_mirror_l_um]
    dict set keys bias.mirror.fingers $bias_mirror_fingers
    dict set keys bias.feed_units $bias_feed_units
    dict set keys bias.npn.nx 1
    dict set keys bias.k [format %.4f [expr {[dict get $points $home r1] / [dict get $points $home r2]}]]
    foreach {part width} [list rb $bias_rb_width_um r1 $bias_divider_width_um r2 $bias_divider_width_um] {
        dict set keys bias.$part.w_um [format %.3f $width]
        dict set keys bias.$part.l_um [format %.3f [dict get $geometry ${part}_l_um]]
        dict set keys bias.$part.ohm [format %.2f [dict get $points $home $part]]
    }
    dict set keys bias.cap.w_um [format %.3f $side]
    dict set keys bias.cap.l_um [format %.3f $side]
    dict set keys bias.cap.ff [format %.2f [expr {[dilvec::output::cmim $cmim $side $side] * 1e15}]]
    dict for {name point} $points {
        dict set keys bias.v.${name}_v [format %.4f [dict get $point bias]]
        dict set keys bias.emitter.${name}_v [format %.4f [dict get $point emitter]]
    }
    return [dict create keys $keys reference $reference points $points full $full geometry $geometry \
        unit $unit needed $needed k $k home $home]
}

# Supply current in DAC units: the core's two branches, the two DAC
# outputs, the base bias's own diode and its feed
proc dilvec::reference::Units {feed_units} {
    return [expr {2 + 2 + 1 + $feed_units}]
}

# RB for the emitter at emitter_v at the nominal corner with R1 = k R2. The
# pair's VBE moves a little with BIAS, so the solution is repeated.
proc dilvec::reference::Balance {design models geometry corners reference full nx home k} {
    set model [dict get $models $home]
    set corner [dict get $corners $home]
    set temp [dict get $corner temp]
    set r2 [Resistor $model [dict get $geometry divider_w_um] [dict get $geometry r2_l_um] $temp]
    dict set geometry r1_l_um [dilvec::output::exact_length [dict get $model rppd] [dict get $geometry divider_w_um] [expr {$k * $r2}]]
    dict set geometry rb_l_um 1.0
    foreach pass {1 2 3 4} {
        set point [bias_point $model $geometry $corner [dict get $reference $home current] \
            [dict get $full $home] $nx]
        set drop [expr {[dict get $design emitter_v] + [dict get $point pair_vbe] - [dict get $point multiplier]}]
        if {$drop <= 0.0} {
            dilvec::fail [format "with R1/R2 = %.3f the multiplier alone puts the emitter above %g V" \
                $k [dict get $design emitter_v]]
        }
        dict set geometry rb_l_um [dilvec::output::exact_length [dict get $model rppd] [dict get $geometry rb_w_um] \
            [expr {$drop / [dict get $point feed]}]]
    }
    return $geometry
}

# SIZING REPORT
proc dilvec::reference::report {design sized} {
    set keys [dict get $sized keys]
    set home [dict get $sized home]
    set row [list apply {{label value} {format "%-52s %s" $label $value}}]
    dict with design {}
    set lines [list "CURRENT REFERENCE (PTAT, npn13G2 Nx=1, Q1 against $ref_ratio in parallel)"]
    lappend lines [{*}$row "branch current = one DAC unit" "[dict get $keys ref.unit_ua] uA"]
    lappend lines [{*}$row "R = (VBE(I) - VBE(I/$ref_ratio))/I at $home" [format "%.2f ohm" [dict get $sized needed]]]
    lappend lines [{*}$row "rppd w x l, on the grid" \
        "[dict get $keys ref.r.w_um] x [dict get $keys ref.r.l_um] um, [dict get $keys ref.r.ohm] ohm"]
    lappend lines [{*}$row "hand VT ln($ref_ratio)/R at $home" "[dict get $keys ref.hand.${home}_ua] uA"]
    lappend lines [format "%-10s %10s %10s %10s %11s %11s" corner "R ohm" "dVBE mV" "I uA" "hand uA" "supply uA"]
    dict for {name entry} [dict get $sized reference] {
        lappend lines [format "%-10s %10.2f %10.3f %10.4f %11.4f %11.2f" $name [dict get $entry ohm] \
            [expr {[dict get $entry delta_vbe] * 1e3}] [expr {[dict get $entry current] * 1e6}] \
            [expr {[dict get $entry hand] * 1e6}] [dict get $keys ref.supply.${name}_ua]]
    }
    lappend lines "" "BASE BIAS (VBE multiplier under RB, fed with $bias_feed_units units)"
    lappend lines [{*}$row "R1/R2 for equal emitters at the two extreme corners" [dict get $keys bias.k]]
    foreach part {rb r1 r2} {
        lappend lines [{*}$row "$part rppd w x l" \
            "[dict get $keys bias.$part.w_um] x [dict get $keys bias.$part.l_um] um, [dict get $keys bias.$part.ohm] ohm"]
    }
    lappend lines [{*}$row "decoupling cap_cmim w x l" \
        "[dict get $keys bias.cap.w_um] x [dict get $keys bias.cap.l_um] um, [dict get $keys bias.cap.ff] fF"]
    lappend lines [format "%-10s %9s %9s %10s %9s %9s %9s %9s" corner "feed uA" "VBE V" "(1+k)VBE" "BIAS V" \
        "full mA" "pair VBE" "emitter"]
    dict for {name point} [dict get $sized points] {
        lappend lines [format "%-10s %9.3f %9.4f %10.4f %9.4f %9.4f %9.4f %9.4f" $name \
            [expr {[dict get $point feed] * 1e6}] [dict get $point vbe] [dict get $point multiplier] \
            [dict get $point bias] [expr {[dict get $sized full $name] * 1e3}] [dict get $point pair_vbe] \
            [dict get $point emitter]]
    }
    return $lines
}

# BENCH
# Both cells as in the core: the reference feeds two DAC diodes of the
# tail_dac's own size and sinks the bias cell's IREF_B, and BIAS drives one
# vga device with half the DAC's units as its tail, whose emitter is the node
# that the bias holds. The supply is swept over 1.71 to 1.89 V and ramped up from
# zero twice. The cells' own supply is kept apart from the device's collector.
namespace eval dilvec::reference {
    variable values_file reference_values.txt
    variable sweep {1.71 1.89 0.01}
    # ramp, end of the run and largest step of each start-up
    variable ramps {
        slow {1e-3 1.2e-3 5e-8}
        fast {1e-6 3e-6 5e-10}
    }
    variable figures {
        iref_i_ua iref_q_ua iref_b_ua current_ratio hand_ratio supply_ua supply_change_pct
        bias_v bias_gap_mv bias_change_mv emitter_v startup_slow_ratio startup_fast_ratio
    }
}

# Ports of one .subckt of a netlist, in their order
proc dilvec::reference::ports {netlist cell} {
    set found {}
    foreach statement [dilvec::kit::statements [dilvec::read_text $netlist]] {
        set fields [regexp -all -inline {\S+} $statement]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [string tolower [lindex $fields 1]] eq [string tolower $cell]} {
            lappend found [lrange $fields 2 end]
        }
    }
    if {[llength $found] != 1} {
        dilvec::fail "[dilvec::design::shown $netlist] holds .subckt $cell [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# An instance line with the nets given by port name
proc dilvec::reference::Instance {name cell ports nets} {
    set line [list $name]
    foreach port $ports {
        set key [string toupper $port]
        if {![dict exists $nets $key]} {
            dilvec::fail "the bench has no net for port $port of $cell"
        }
        lappend line [dict get $nets $key]
    }
    if {[llength $ports] != [dict size $nets]} {
        dilvec::fail "$cell has ports [join $ports], the bench drives [join [dict keys $nets]]"
    }
    lappend line $cell
    return [join $line]
}

proc dilvec::reference::bench_deck {design sizing corner header netlist reference_ports bias_ports part} {
    variable values_file
    variable sweep
    variable ramps
    set name [dict get $corner name]
    set unit_w [dict get $sizing dac.unit.w_um]
    set unit_l [dict get $sizing dac.unit.l_um]
    set lines [list "current_reference and base_bias bench, $part, at corner $name" \
        "* generated by bin/dilvec bench reference from design/phase_shifter.tcl and build/sizing.tcl" ""]
    lappend lines "* MODELS, CORNER AND CELLS" ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines "* SUPPLY AND DAC DIODES" \
        ".param ramp=0 settle=1" \
        "Vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd} {settle} {vdd})" \
        "Vdac_i iref_i dac_i 0" "Vdac_q iref_q dac_q 0" "Vsink sink iref_b 0" \
        "Xdiode_i dac_i dac_i 0 0 sg13_lv_nmos w=${unit_w}u l=${unit_l}u ng=1 m=1" \
        "Xdiode_q dac_q dac_q 0 0 sg13_lv_nmos w=${unit_w}u l=${unit_l}u ng=1 m=1"
    # The device's tail is a mirror of the DAC diode at half the DAC's units,
    # as a DAC's output would be. The start-up runs leave the device out,
    # because its model loses the time step while BIAS and its tail rise
    # from zero together.
    if {$part eq "operating point"} {
        set half [expr {(1 << ([dict get $sizing dac.bits] - 1))}]
        lappend lines "* ONE VGA DEVICE WITH HALF THE DAC'S UNITS" "Vcollector vcc collector 0" \
            "Xpair collector bias emitter 0 npn13G2 Nx=[dict get $sizing vga.nx]" \
            "Xtail emitter dac_i 0 0 sg13_lv_nmos w=${unit_w}u l=${unit_l}u ng=1 m=$half"
    }
    lappend lines [Instance Xreference current_reference $reference_ports \
        {IREF_I iref_i IREF_Q iref_q IREF_B iref_b VCC vcc VSS 0}]
    lappend lines [Instance Xbias base_bias $bias_ports {IREF_B sink BIAS bias VCC vcc VSS 0}] ""

    lappend lines ".control" "set num_threads=1" "option klu"
    set out ">> $values_file"
    if {$part eq "operating point"} {
        lappend lines "op" \
            "echo \"iref_i = \$&vdac_i#branch\" $out" "echo \"iref_q = \$&vdac_q#branch\" $out" \
            "echo \"iref_b = \$&vsink#branch\" $out" "let supply = -vcc#branch - vcollector#branch" \
            "echo \"supply = \$&supply\" $out" \
            "echo \"bias = \$&v(bias)\" $out" "echo \"emitter = \$&v(emitter)\" $out"
        lassign $sweep low high step
        lappend lines "dc vcc $low $high $step" \
            "let sweep_high = vecmax(vdac_i#branch)" "let sweep_low = vecmin(vdac_i#branch)" \
            "let bias_high = vecmax(v(bias))" "let bias_low = vecmin(v(bias))" \
            "echo \"sweep_high = \$&sweep_high\" $out" "echo \"sweep_low = \$&sweep_low\" $out" \
            "echo \"bias_high = \$&bias_high\" $out" "echo \"bias_low = \$&bias_low\" $out"
    } else {
        # Each ramp must end at the operating point of the same circuit. The
        # regenerative turn-on of the core needs a bounded step, or the solver
        # loses it at the moment the loop closes.
        lappend lines "op" "echo \"startup_op = \$&vdac_i#branch\" $out"
        foreach {speed entry} $ramps {
            lassign $entry ramp stop largest
            lappend lines "alterparam ramp=$ramp" "alterparam settle=$stop" "reset" \
                "tran [format %g [expr {$largest * 5}]] $stop 0 $largest" \
                "meas tran ${speed}_end find vdac_i#branch at=$stop" \
                "echo \"startup_$speed = \$&${speed}_end\" $out"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The cells with every npn13G2 instance set to selft=0. With self-heating
# the kit's npn13G2 loses the time step when the core turns on during a slow
# ramp at fast_cold, and the thermal time constant of nanoseconds has no
# part in a start-up of a microsecond or more.
proc dilvec::reference::without_heating {text path} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^x} $line] && [regexp -nocase {\snpn13g2(\s|$)} $line]} {
            if {[regexp -nocase {\sselft\s*=} $line]} {
                dilvec::fail "[dilvec::design::shown $path]: '$line' sets selft already"
            }
            regsub -nocase {\s(npn13g2)(\s|$)} $line { \1 selft=0\2} line
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        dilvec::fail "[dilvec::design::shown $path] holds no npn13G2 instance"
    }
    return [join $lines \n]
}

# name = value lines of a values file, each name once
proc dilvec::reference::values {text path} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![dilvec::is_number $value]} {
            dilvec::fail "[dilvec::design::shown $path] line $number: cannot read '$line'"
        }
        if {[dict exists $values $name]} {
            dilvec::fail "[dilvec::design::shown $path] line $number: $name is printed twice"
        }
        dict set values $name $value
    }
    return $values
}

proc dilvec::reference::Value {values name path} {
    if {![dict exists $values $name]} {
        dilvec::fail "[dilvec::design::shown $path] has no $name"
    }
    return [dict get $values $name]
}

# Figures from the printed values and dilvec's own figures at the corner
proc dilvec::reference::summary {values sizing corner path} {
    set name [dict get $corner name]
    foreach key {iref_i iref_q iref_b supply bias emitter sweep_high sweep_low bias_high bias_low
                 startup_op startup_slow startup_fast} {
        set $key [Value $values $key $path]
    }
    set model [expr {[dict get $sizing ref.current.${name}_ua] * 1e-6}]
    set hand [expr {[dict get $sizing ref.hand.${name}_ua] * 1e-6}]
    foreach {key what} {iref_i "operating point" startup_op "operating point without self-heating"} {
        if {[set $key] <= 0.0} {
            dilvec::fail "the reference gives [format %.4g [set $key]] A at its $what at corner $name"
        }
    }
    return [dict create \
        iref_i_ua [expr {$iref_i * 1e6}] \
        iref_q_ua [expr {$iref_q * 1e6}] \
        iref_b_ua [expr {$iref_b * 1e6}] \
        current_ratio [expr {$iref_i / $model}] \
        hand_ratio [expr {$iref_i / $hand}] \
        supply_ua [expr {$supply * 1e6}] \
        supply_change_pct [expr {100.0 * ($sweep_high - $sweep_low) / $iref_i}] \
        bias_v $bias \
        bias_gap_mv [expr {1e3 * abs($bias - [dict get $sizing bias.v.${name}_v])}] \
        bias_change_mv [expr {1e3 * ($bias_high - $bias_low)}] \
        emitter_v $emitter \
        startup_slow_ratio [expr {$startup_slow / $startup_op}] \
        startup_fast_ratio [expr {$startup_fast / $startup_op}]]
}

proc dilvec::reference::run {root args} {
    variable values_file
    variable figures
    set inputs [dilvec::bench::Inputs $root reference $args]
    dict with inputs {}
    set reference_ports [ports $netlist current_reference]
    set bias_ports [ports $netlist base_bias]

    file mkdir $out
    foreach stale [list reference.log startup.log $values_file] {
        file delete [file join $out $stale]
    }
    set cooled [file join $out startup_cells.spice]
    dilvec::write_text $cooled [without_heating [dilvec::read_text $netlist] $netlist]
    foreach {deck part cells} [list reference "operating point" $netlist startup "start-up" $cooled] {
        dilvec::write_text [file join $out $deck.sp] \
            [bench_deck $design $sizing $corner $header $cells $reference_ports $bias_ports $part]
        dilvec::ngspice $out $deck "the reference bench's $part at corner [dict get $corner name]"
    }
    set path [file join $out $values_file]
    if {![file exists $path]} {
        dilvec::fail "the reference bench wrote no [dilvec::design::shown $path]"
    }
    set summary [summary [values [dilvec::read_text $path] $path] $sizing $corner $path]
    set lines {}
    foreach name $figures {
        lappend lines "$name = [format %.4f [dict get $summary $name]]"
    }
    puts [join $lines \n]
}
