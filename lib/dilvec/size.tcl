namespace eval dilvec::size {
    variable keys {
        vga.nx
        vga.rload.w_um vga.rload.l_um vga.rload.ohm
        vga.cout.w_um vga.cout.l_um vga.cout.ff
        vga.lshunt.ph vga.lshunt.rs_ohm vga.lshunt.cp_ff
        vga.tail.full_ma vga.tail.mid_ma
        vga.base_bias_v
    }
    variable pi [expr {acos(-1.0)}]
}

proc dilvec::size::limits_path {root} {
    return [file join $root signoff phase_shifter.limits.toml]
}

# The emitter count with the largest gain, the lowest one on a tie
proc dilvec::size::best_nx {gains} {
    if {[dict size $gains] == 0} {
        dilvec::fail "no emitter count to choose from"
    }
    set best ""
    foreach nx [lsort -integer [dict keys $gains]] {
        if {$best eq "" || [dict get $gains $nx] > [dict get $gains $best]} {
            set best $nx
        }
    }
    return $best
}

# Tail currents of full scale (code 2^bits - 1) and mid-scale (code 2^(bits-1))
proc dilvec::size::tails {design} {
    set full [expr {[dict get $design dac_full_scale_ma] * 1e-3}]
    set top [expr {2 ** [dict get $design dac_bits] - 1}]
    set middle [expr {2 ** ([dict get $design dac_bits] - 1)}]
    return [dict create full $full mid [expr {$full * $middle / $top}] top $top middle $middle]
}

# Kit models at one corner of the limits file
proc dilvec::size::models {kit_root corner} {
    return [dict create \
        card [dilvec::hbt::card $kit_root] \
        multipliers [dilvec::hbt::multipliers $kit_root [dict get $corner hbt]] \
        rppd [dilvec::output::rppd_model $kit_root [dict get $corner res]] \
        cmim [dilvec::output::cmim_model $kit_root [dict get $corner cap]]]
}

# Path gain 2 v(load)/v(source) of one path at its output node, from the
# half circuit of the base pin and the load node under a differential drive
proc dilvec::size::path_gain {on off omega source_ohm fixed elements load_ohm} {
    lassign [dilvec::hbt::two_port $on $omega] on11 on12 on21 on22
    lassign [dilvec::hbt::two_port $off $omega] off11 off12 off21 off22
    set node [dilvec::output::node $omega {0.0 0.0} $fixed $elements $load_ohm]
    set source [list [expr {1.0 / $source_ohm}] 0.0]
    set matrix [list \
        [list [dilvec::vector::add $source [dilvec::vector::add $on11 $off11]] [dilvec::vector::subtract $on12 $off12]] \
        [list [dilvec::vector::subtract $on21 $off21] \
              [dilvec::vector::add [dict get $node admittance] [dilvec::vector::add $on22 [dilvec::vector::scale $off22 3.0]]]]]
    lassign [dilvec::vector::solve $matrix [list $source {0.0 0.0}]] base collector
    set gain [dilvec::vector::scale [dilvec::vector::multiply $collector [dict get $node ratio]] 2.0]
    return [dict create path_gm [dilvec::hbt::path_gm $on $off $omega $source_ohm] gain $gain \
        gain_db [expr {20.0 * log10([dilvec::vector::magnitude $gain])}]]
}

# Wiring capacitance of each collector node in the drawn cell
proc dilvec::size::wiring {design nx} {
    dict with design {}
    return [expr {($collector_wiring_ff + $collector_wiring_per_nx_ff * $nx) * 1e-15}]
}

# SIZING FOR ONE EMITTER COUNT
proc dilvec::size::stage {design models rules corner nx} {
    variable pi
    dict with design {}
    set omega [expr {2.0 * $pi * $f_center_ghz * 1e9}]
    set srf_omega [expr {2.0 * $pi * $inductor_srf_ghz * 1e9}]
    set temp [dict get $corner temp]
    set vcc [dict get $corner vdd]
    set tails [tails $design]

    set device [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] $nx $temp]
    set on [dilvec::hbt::operating_point $device [expr {[dict get $tails mid] / 2.0}] $temp $base_bias_v $vcc]
    set off [dilvec::hbt::off_point $device $temp $base_bias_v $vcc]
    set collectors [dilvec::hbt::load_admittance $on $off $omega $source_ohm]

    # The rppd end capacitance depends on its length, so the tank is sized twice
    set wiring [wiring $design $nx]
    set fixed $wiring
    foreach pass {1 2} {
        set tank [dilvec::output::tank $omega $collectors $fixed $output_q $load_ohm $inductor_q $srf_omega]
        set length [dilvec::output::rppd_length [dict get $models rppd] $rppd_width_um [dict get $tank shunt_r] $rules]
        set resistor [dilvec::output::rppd [dict get $models rppd] $rppd_width_um $length]
        set fixed [expr {$wiring + [dict get $resistor end_f]}]
    }
    set side [dilvec::output::cmim_side [dict get $models cmim] [dict get $tank series_c] $rules]

    set elements [dict merge $tank [dict create \
        shunt_r [dict get $resistor ohm] \
        series_c [dilvec::output::cmim [dict get $models cmim] $side $side]]]
    set path [path_gain $on $off $omega $source_ohm $fixed $elements $load_ohm]
    return [dict create nx $nx device $device on $on off $off collectors $collectors fixed $fixed \
        tank $tank elements $elements length $length side $side path $path tails $tails omega $omega]
}

# Figures of the sized core at one corner: the pair at mid-scale and full
# scale, and the path gain with the geometry fixed at the sizing corner.
proc dilvec::size::corner_figures {design models corner sized} {
    dict with design {}
    set omega [dict get $sized omega]
    set temp [dict get $corner temp]
    set vcc [dict get $corner vdd]
    set nx [dict get $sized nx]
    set device [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] $nx $temp]
    set off [dilvec::hbt::off_point $device $temp $base_bias_v $vcc]
    set resistor [dilvec::output::rppd [dict get $models rppd] $rppd_width_um [dict get $sized length]]
    set side [dict get $sized side]
    set elements [dict merge [dict get $sized elements] [dict create \
        shunt_r [dict get $resistor ohm] \
        series_c [dilvec::output::cmim [dict get $models cmim] $side $side]]]

    set figures [dict create]
    dict for {scale tail} [dict filter [dict get $sized tails] key full mid] {
        set on [dilvec::hbt::operating_point $device [expr {$tail / 2.0}] $temp $base_bias_v $vcc]
        set re_ambient [dilvec::hbt::resistance_at [dict get $device re] [dict get $device xre] \
            [dilvec::hbt::kelvin $temp] [dict get $device tnom]]
        set fixed [expr {[wiring $design $nx] + [dict get $resistor end_f]}]
        set path [path_gain $on $off $omega $source_ohm $fixed $elements $load_ohm]
        dict set figures $scale [dict create \
            tail $tail on $on re_ambient $re_ambient \
            hand [dilvec::hbt::gm_eff [dict get $on gm_ideal] $re_ambient] \
            model [dilvec::hbt::gm_eff [dict get $on gm] [dict get $on re]] \
            path $path]
    }
    return $figures
}

# COMMAND
proc dilvec::size::run {root args} {
    set corner_name tt
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            --corner {
                if {[llength $args] == 0} {
                    dilvec::fail "--corner needs a corner name"
                }
                set args [lassign $args corner_name]
            }
            default {
                dilvec::fail "unknown option '$option', usage: dilvec size ?--corner NAME?"
            }
        }
    }

    set design [dilvec::design::load [dilvec::design::default_path $root]]
    dilvec::kit::check [dict get $design kit]
    set limits [dilvec::kit::limits [limits_path $root]]
    dilvec::kit::check [dict get $limits kit]
    set corner [dilvec::kit::corner $limits $corner_name]
    set kit_root [dilvec::kit::root]
    set rules [dilvec::kit::rules $kit_root]
    set models [models $kit_root $corner]

    set stages [dict create]
    set gains [dict create]
    for {set nx [dict get $design nx_min]} {$nx <= [dict get $design nx_max]} {incr nx} {
        dict set stages $nx [stage $design $models $rules $corner $nx]
        dict set gains $nx [dict get $stages $nx path gain_db]
    }
    set sized [dict get $stages [best_nx $gains]]

    set figures [dict create]
    dict for {name entry} [dict get $limits corners] {
        dict set figures $name [corner_figures $design [models $kit_root $entry] $entry $sized]
    }

    set build [file join $root build]
    file mkdir $build
    set sizing [sizing $design $sized $figures $corner_name]
    set poly [dilvec::polyphase::size $design $models $rules $corner $sized $sizing]
    set sizing [dict merge $sizing [dict get $poly keys]]
    set reference [dilvec::reference::size $design $kit_root $rules $limits $corner [dict get $sized nx]]
    set sizing [dict merge $sizing [dict get $reference keys]]
    set dac [dilvec::dac::size $design $kit_root $limits $corner [file join $build dac] [dict get $reference full]]
    set sizing [dict merge $sizing [dict get $dac keys]]
    dilvec::write_text [file join $build sizing.tcl] [sizing_text $sizing]
    dilvec::write_text [file join $build sizing_report.txt] \
        [report $design $rules $corner_name $corner $stages $gains $sized $figures][join [dilvec::polyphase::report $design $poly] \n]\n\n[join [dilvec::dac::report $design $dac] \n]\n\n[join [dilvec::reference::report $design $reference] \n]\n
    puts "dilvec size: Nx [dict get $sizing vga.nx], rppd [dict get $sizing vga.rload.ohm] ohm,\
cap_cmim [dict get $sizing vga.cout.ff] fF, L [dict get $sizing vga.lshunt.ph] pH,\
path gain [format %.2f [dict get $sized path gain_db]] dB at [dict get $design f_center_ghz] GHz,\
polyphase R [dict get $sizing poly.r.ohm] ohm C [dict get $sizing poly.c.ff] fF,\
DAC unit [dict get $sizing dac.unit.w_um] x [dict get $sizing dac.unit.l_um] um"
}

# BUILD/SIZING.TCL
proc dilvec::size::sizing {design sized figures corner_name} {
    set tails [dict get $sized tails]
    set elements [dict get $sized elements]
    set tank [dict get $sized tank]
    set own [dict get $figures $corner_name]
    return [dict create \
        vga.nx [dict get $sized nx] \
        vga.rload.w_um [format %.3f [dict get $design rppd_width_um]] \
        vga.rload.l_um [format %.3f [dict get $sized length]] \
        vga.rload.ohm [format %.2f [dict get $elements shunt_r]] \
        vga.cout.w_um [format %.3f [dict get $sized side]] \
        vga.cout.l_um [format %.3f [dict get $sized side]] \
        vga.cout.ff [format %.2f [expr {[dict get $elements series_c] * 1e15}]] \
        vga.lshunt.ph [format %.2f [expr {[dict get $tank inductance] * 1e12}]] \
        vga.lshunt.rs_ohm [format %.3f [dict get $tank series_r]] \
        vga.lshunt.cp_ff [format %.3f [expr {[dict get $tank parasitic_c] * 1e15}]] \
        vga.tail.full_ma [format %.4f [expr {[dict get $tails full] * 1e3}]] \
        vga.tail.mid_ma [format %.4f [expr {[dict get $tails mid] * 1e3}]] \
        vga.base_bias_v [format %.3f [dict get $design base_bias_v]] \
        vga.re_ohm [format %.3f [dict get $own mid re_ambient]] \
        vga.gm_eff.hand_mid_ms [format %.3f [expr {[dict get $own mid hand] * 1e3}]] \
        vga.gm_eff.hand_full_ms [format %.3f [expr {[dict get $own full hand] * 1e3}]] \
        vga.gm_eff.model_mid_ms [format %.3f [expr {[dict get $own mid model] * 1e3}]] \
        vga.gm_eff.model_full_ms [format %.3f [expr {[dict get $own full model] * 1e3}]] \
        vga.path_gain_db [format %.2f [dict get $sized path gain_db]]]
}

proc dilvec::size::sizing_text {sizing} {
    set lines [list "# generated by bin/dilvec size from design/phase_shifter.tcl"]
    dict for {key value} $sizing {
        lappend lines [list set sizing($key) $value]
    }
    return [join $lines \n]\n
}

# Reads build/sizing.tcl back into a dict
proc dilvec::size::load {root} {
    variable keys
    set path [file join $root build sizing.tcl]
    if {![file readable $path]} {
        dilvec::fail "[dilvec::design::shown $path] is missing, run dilvec size first"
    }
    set text [dilvec::read_text $path]
    set interpreter [interp create -safe]
    set failed [catch {interp eval $interpreter $text} message]
    if {!$failed} {
        set sizing [interp eval $interpreter {array get sizing}]
    }
    interp delete $interpreter
    if {$failed} {
        dilvec::fail "[dilvec::design::shown $path]: $message"
    }
    foreach key $keys {
        if {![dict exists $sizing $key]} {
            dilvec::fail "[dilvec::design::shown $path]: sizing($key) is missing"
        }
    }
    return $sizing
}

# BUILD/SIZING_REPORT.TXT
proc dilvec::size::report {design rules corner_name corner stages gains sized figures} {
    set lines [list "# generated by bin/dilvec size from design/phase_shifter.tcl" ""]
    set tails [dict get $sized tails]
    set on [dict get $sized on]
    set device [dict get $sized device]
    set tank [dict get $sized tank]
    set elements [dict get $sized elements]
    set nx [dict get $sized nx]
    set f [dict get $design f_center_ghz]
    dict with tails {}

    lappend lines [format "Sized at corner %s (hbt %s, res %s, cap %s, VCC %g V, %g C)." $corner_name \
        [dict get $corner hbt] [dict get $corner res] [dict get $corner cap] [dict get $corner vdd] [dict get $corner temp]] ""

    lappend lines "TAIL CURRENT"
    lappend lines [Row "full scale, code $top" [format "%.4f mA" [expr {$full * 1e3}]]]
    lappend lines [Row "mid-scale = full x $middle/$top" [format "%.4f mA" [expr {$mid * 1e3}]]] ""

    lappend lines "EMITTER COUNT (mid-scale, $f GHz, source [dict get $design source_ohm] ohm per side)"
    lappend lines [format "%-4s %10s %12s %12s %14s %12s" Nx "Ic mA" "gm_eff mS" "|Gm| mS" "angle Gm deg" "gain dB"]
    dict for {count stage} $stages {
        set point [dict get $stage on]
        set path [dict get $stage path path_gm]
        lappend lines [format "%-4d %10.4f %12.3f %12.3f %14.2f %12.2f" $count [expr {[dict get $point ic] * 1e3}] \
            [expr {[dilvec::hbt::gm_eff [dict get $point gm] [dict get $point re]] * 1e3}] \
            [expr {[dilvec::vector::magnitude $path] * 1e3}] [dilvec::vector::phase_deg $path] [dict get $gains $count]]
    }
    lappend lines "Nx = $nx gives the largest path gain." ""

    lappend lines "HBT npn13G2 Nx=$nx AT MID-SCALE"
    dict with on {}
    set ambient [dilvec::hbt::kelvin [dict get $corner temp]]
    lappend lines [Row "Ic = I/2" [format "%.4f mA" [expr {$ic * 1e3}]]]
    lappend lines [Row "VT = k T/q, T = $ambient K" [format "%.4f mV" [expr {[dilvec::hbt::thermal_voltage $ambient] * 1e3}]]]
    lappend lines [Row "gm = Ic/VT" [format "%.3f mS" [expr {$gm_ideal * 1e3}]]]
    lappend lines [Row "re = [format %.3f [dict get $device re]] ohm x (T/Tnom)^[dict get $device xre]" [format "%.3f ohm" [dict get [dict get $figures $corner_name] mid re_ambient]]]
    lappend lines [Row "gm_eff = gm/(1 + gm re)" [format "%.3f mS" [expr {[dict get [dict get $figures $corner_name] mid hand] * 1e3}]]]
    lappend lines [Row "T device = T + rth Ic VCE, rth [format %.0f [dict get $device rth]] K/W" [format "%.2f K (VCE %.3f V)" $temperature $vce]]
    lappend lines [Row "Vbe, emitter node" [format "%.4f V, %.4f V" $vbe $ve]]
    lappend lines [Row "qb = q1 + Ic/ikf, ikf [format %.4g [dict get $device ikf]] A" [format "%.4f (q1 %.4f)" $qb $q1]]
    lappend lines [Row "gm of VBIC (nf, qb, device T)" [format "%.3f mS" [expr {$gm * 1e3}]]]
    lappend lines [Row "re at device T" [format "%.3f ohm" $re]]
    lappend lines [Row "gm_eff of VBIC = gm/(1 + gm re)" [format "%.3f mS" [expr {[dilvec::hbt::gm_eff $gm $re] * 1e3}]]]
    lappend lines [Row "rb = rbx + rbi/qb" [format "%.3f + %.3f = %.3f ohm" $rbx $rbi $rb]]
    lappend lines [Row "Cje at Vbei [format %.4f $vbei] V" [format "%.3f fF" [expr {$cje * 1e15}]]]
    lappend lines [Row "Cbe = Cje + tf gm, tf [format %.4g $tf] s" [format "%.3f fF" [expr {$cbe * 1e15}]]]
    lappend lines [Row "Cbc = cjc + cjep + cbco" [format "%.3f + %.3f + %.3f = %.3f fF" \
        [expr {$cbc * 1e15}] [expr {$cbcx * 1e15}] [expr {$cbco * 1e15}] [expr {[dilvec::hbt::cbc_total $on] * 1e15}]]]
    lappend lines [Row "Ccs junction, substrate Rsub Csub" [format "%.3f fF, %.0f ohm %.2f fF" \
        [expr {$ccs * 1e15}] $rsub [expr {$csub * 1e15}]]]
    set path [dict get $sized path path_gm]
    lappend lines [Row "path Gm at $f GHz with twin and source" [format "%.3f mS at %.2f deg" \
        [expr {[dilvec::vector::magnitude $path] * 1e3}] [dilvec::vector::phase_deg $path]]] ""

    lappend lines "OUTPUT NODE PER SIDE AT $f GHz (Q [dict get $design output_q], load [dict get $design load_ohm] ohm)"
    dict with tank {}
    set omega [dict get $sized omega]
    lappend lines [Row "four collectors, bases in the source" [format "%.3f fF, %.3g S" \
        [expr {[lindex [dict get $sized collectors] 1] / $omega * 1e15}] $collector_g]]
    lappend lines [Row "wiring and rppd end capacitance" [format "%.3f fF" [expr {[dict get $sized fixed] * 1e15}]]]
    lappend lines [Row "series branch seen at the node" [format "%.3f fF" [expr {$branch_c * 1e15}]]]
    lappend lines [Row "inductor own C = 1/(wsrf^2 L)" [format "%.3f fF" [expr {$parasitic_c * 1e15}]]]
    lappend lines [Row "total C" [format "%.3f fF" [expr {$total_c * 1e15}]]]
    lappend lines [Row "L resonating total C" [format "%.2f pH" [expr {$inductance * 1e12}]]]
    lappend lines [Row "Rs = w L/Q, Q = [dict get $design inductor_q]" [format "%.3f ohm" $series_r]]
    lappend lines [Row "G total = w C/Q" [format "%.4g S (%.2f ohm)" $total_g [expr {1.0 / $total_g}]]]
    lappend lines [Row "L-match R = 2/G total" [format "%.2f ohm" $match_r]]
    lappend lines [Row "series C, X = RL sqrt(R/RL - 1)" [format "%.3f fF" [expr {$series_c * 1e15}]]]
    lappend lines [Row "inductor loss as shunt" [format "%.1f ohm" [expr {1.0 / $inductor_g}]]]
    lappend lines [Row "shunt rppd = 1/(G/2 - G inductor - G collectors)" [format "%.2f ohm" $shunt_r]]
    set resistor_w [dict get $design rppd_width_um]
    lappend lines [Row "rppd w x l (grid [dict get $rules grid] um)" [format "%.3f x %.3f um, %.2f ohm" \
        $resistor_w [dict get $sized length] [dict get $elements shunt_r]]]
    lappend lines [Row "cap_cmim w x l" [format "%.3f x %.3f um, %.3f fF" \
        [dict get $sized side] [dict get $sized side] [expr {[dict get $elements series_c] * 1e15}]]]
    lappend lines [Row "inductor DC drop at 2 x full scale" [format "%.2f mV" [expr {$series_r * 2.0 * $full * 1e3}]]]
    lappend lines [Row "path gain 2 v(load)/v(source)" [format "%.2f dB" [dict get $sized path gain_db]]] ""

    lappend lines "CORNERS (Nx=$nx, geometry as drawn, tail currents as above)"
    lappend lines "gm_eff hand uses gm = Ic/VT and re at ambient, the VBIC figure the model's gm and self-heating."
    lappend lines [format "%-10s %-5s %8s %8s %9s %9s %8s %8s %8s" corner scale "tail mA" "re ohm" \
        "hand mS" "VBIC mS" "gain dB" "Vbe V" "VE V"]
    dict for {name entry} $figures {
        foreach scale {mid full} {
            set figure [dict get $entry $scale]
            lappend lines [format "%-10s %-5s %8.4f %8.3f %9.3f %9.3f %8.2f %8.4f %8.4f" $name $scale \
                [expr {[dict get $figure tail] * 1e3}] [dict get $figure re_ambient] \
                [expr {[dict get $figure hand] * 1e3}] [expr {[dict get $figure model] * 1e3}] \
                [dict get $figure path gain_db] [dict get $figure on vbe] [dict get $figure on ve]]
        }
    }
    return [join $lines \n]\n
}

proc dilvec::size::Row {label value} {
    return [format "%-52s %s" $label $value]
}
