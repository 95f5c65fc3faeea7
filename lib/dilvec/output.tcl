namespace eval dilvec::output {}

# RPPD
# Parameters of the rppd subcircuit in their order, its r3_cmc card and
# the sheet resistance of one section of cornerRES.lib.
proc dilvec::output::rppd_model {kit_root corner} {
    set models [dilvec::kit::models $kit_root]
    set path [file join $models resistors_mod.lib]
    set model [dict create file [dilvec::design::shown $path] params {} card {}]
    foreach statement [dilvec::kit::statements [dilvec::kit::subckt $path rppd]] {
        if {[regexp -nocase {^\.param\s+(.*)$} $statement -> body]} {
            dict set model params [dict merge [dict get $model params] [dilvec::kit::assignments $body]]
        } elseif {[regexp -nocase {^\.model\s+res_rppd\s+r3_cmc\s+(.*)$} $statement -> body]} {
            dict set model card [dilvec::kit::assignments $body]
        }
    }
    foreach key {rsh xw rc ca cp tc1 tc2 tc1rc} {
        if {![dict exists $model card $key]} {
            dilvec::fail "[dict get $model file]: the res_rppd card has no $key"
        }
    }
    dict set model corner [dilvec::kit::section_params [file join $models cornerRES.lib] res_$corner]
    return $model
}

# Resistance and substrate capacitance per end of one rppd (b = 0) at
# temp_c. r3_cmc places each end's capacitance behind that end's contact
# resistance, so the body and contact parts are returned too. r3_cmc takes xw in um and the end areas and perimeters in um^2 and
# um: ngspice reports weff_um = w + 0.012 um for this card and about 0.2 fF
# per end, which the SI reading would make vanish. The body follows tc1 and
# tc2 from 27 C and the contacts tc1rc, as ngspice gives within 0.01 %.
# An extracted rppd carries postsim = 1, which leaves the contacts and the
# end capacitance that the extraction draws out of the model.
proc dilvec::output::rppd {model w_um l_um {temp_c 27.0} {postsim 0}} {
    set variables [dict create]
    set given [dict create w [expr {$w_um * 1e-6}] l [expr {$l_um * 1e-6}] b 0.0 postsim $postsim]
    dict for {key text} [dict get $model params] {
        if {[dict exists $given $key]} {
            dict set variables $key [dict get $given $key]
        } else {
            dict set variables $key [dilvec::kit::evaluate $text $variables]
        }
    }
    set variables [dict merge $variables [dict get $model corner]]
    set card [dict create]
    foreach key {rsh xw rc ca cp tc1 tc2 tc1rc} {
        dict set card $key [dilvec::kit::evaluate [dict get $model card $key] $variables]
    }
    dict with card {}
    dict with variables {}
    set rise [expr {$temp_c - 27.0}]
    set body [expr {$rsh * $leff / ($weff + $xw * 1e-6) * (1.0 + $tc1 * $rise + $tc2 * $rise * $rise)}]
    set contact [expr {$rc * (1.0 + $tc1rc * $rise)}]
    set end_f [expr {$ca * $a * 1e12 + $cp * $p * 1e6}]
    return [dict create ohm [expr {$body + 2.0 * $contact}] end_f $end_f body $body contact $contact]
}

# Length for a resistance at width w and 27 C, off the grid. The resistance is
# linear in the length, so two lengths give the line.
proc dilvec::output::exact_length {model w_um ohm} {
    set short [dict get [rppd $model $w_um 1.0] ohm]
    set long [dict get [rppd $model $w_um 2.0] ohm]
    return [expr {1.0 + ($ohm - $short) / ($long - $short)}]
}

# Length for a resistance at width w, on the grid and not below the kit's minimum
proc dilvec::output::rppd_length {model w_um ohm rules} {
    if {$w_um < [dict get $rules rppd_min_w_um]} {
        dilvec::fail "rppd width $w_um um is below the kit's minimum of [dict get $rules rppd_min_w_um] um"
    }
    if {abs([dilvec::kit::snap $w_um [dict get $rules grid]] - $w_um) > 1e-9} {
        dilvec::fail "rppd width $w_um um is off the [dict get $rules grid] um grid"
    }
    set length [dilvec::kit::snap [exact_length $model $w_um $ohm] [dict get $rules grid]]
    if {$length < [dict get $rules rppd_min_l_um]} {
        dilvec::fail [format "rppd of %.1f ohm at width %g um needs a length below the kit's minimum of %g um, narrow it (rppd_width_um)" \
            $ohm $w_um [dict get $rules rppd_min_l_um]]
    }
    return $length
}

# CAP_CMIM
# Area and perimeter capacitance per um^2 and um, from cmim_core and one
# section of cornerCAP.lib.
proc dilvec::output::cmim_model {kit_root corner} {
    set models [dilvec::kit::models $kit_root]
    set path [file join $models capacitors_mod.lib]
    set variables [dilvec::kit::section_params [file join $models cornerCAP.lib] cap_$corner]
    foreach statement [dilvec::kit::statements [dilvec::read_text $path]] {
        if {[regexp -nocase {^\.model\s+cmim_core\s+c\s+(.*)$} $statement -> body]} {
            set card [dilvec::kit::assignments [string map {( " " ) " "} $body]]
        }
    }
    if {![info exists card] || ![dict exists $card cj] || ![dict exists $card cjsw]} {
        dilvec::fail "[dilvec::design::shown $path]: no cmim_core card with cj and cjsw"
    }
    foreach statement [dilvec::kit::statements [dilvec::kit::subckt $path cap_cmim]] {
        regexp -nocase {^r1\s+plus\s+1\s+r\s*=\s*([0-9.eE+-]+)(m?)$} $statement -> series milli
    }
    if {![info exists series]} {
        dilvec::fail "[dilvec::design::shown $path]: cap_cmim has no series resistor R1"
    }
    return [dict create \
        area_f [dilvec::kit::evaluate [dict get $card cj] $variables] \
        perimeter_f [dilvec::kit::evaluate [dict get $card cjsw] $variables] \
        series_ohm [expr {$series * ($milli eq "" ? 1.0 : 1e-3)}]]
}

proc dilvec::output::cmim {model w_um l_um} {
    dict with model {}
    return [expr {$area_f * $w_um * $l_um + $perimeter_f * 2.0 * ($w_um + $l_um)}]
}

# Side of a square cap_cmim, on twice the grid and not below the kit's minimum.
# Magic's generator centres the plate on the grid, so an odd multiple of the
# grid would be drawn one grid step larger.
proc dilvec::output::cmim_side {model farad rules} {
    dict with model {}
    set side [expr {(-4.0 * $perimeter_f + sqrt(16.0 * $perimeter_f ** 2 + 4.0 * $area_f * $farad)) / (2.0 * $area_f)}]
    set side [dilvec::kit::snap $side [expr {2 * [dict get $rules grid]}]]
    if {$side < [dict get $rules cmim_min_um]} {
        dilvec::fail [format "cap_cmim of %.2f fF needs a side below the kit's minimum of %g um" \
            [expr {$farad * 1e15}] [dict get $rules cmim_min_um]]
    }
    return $side
}

# TANK
# The shunt inductor resonates everything at the collector node at omega:
# the collectors (admittance collectors), the fixed capacitance fixed, the
# series cap_cmim with its load seen from the node, and the inductor's own
# capacitance. The node's total conductance gives the loaded Q, half of it
# is the matched load through the L-match and the rest is the shunt rppd,
# the inductor loss and the collectors' loss.
proc dilvec::output::tank {omega collectors fixed q load_ohm inductor_q srf_omega} {
    lassign $collectors collector_g collector_b
    set device_c [expr {$collector_b / $omega + $fixed}]
    set spread [expr {1.0 / ($omega * (1.0 + 1.0 / $inductor_q ** 2)) - $omega / $srf_omega ** 2}]
    if {$spread <= 0.0} {
        dilvec::fail "the shunt inductor resonates by itself below the centre frequency"
    }

    set branch_c 0.0
    for {set pass 0} {$pass < 200} {incr pass} {
        set other_c [expr {$device_c + $branch_c}]
        set inductance [expr {$spread / ($omega * $other_c)}]
        set parasitic_c [expr {1.0 / ($srf_omega ** 2 * $inductance)}]
        set total_c [expr {$other_c + $parasitic_c}]
        set total_g [expr {$omega * $total_c / $q}]
        set match_r [expr {2.0 / $total_g}]
        if {$match_r <= $load_ohm} {
            dilvec::fail [format "a loaded Q of %g leaves %.1f ohm at the node, too little to match %g ohm" \
                $q $match_r $load_ohm]
        }
        set reactance [expr {$load_ohm * sqrt($match_r / $load_ohm - 1.0)}]
        set series_c [expr {1.0 / ($omega * $reactance)}]
        set updated [expr {$reactance / ($load_ohm ** 2 + $reactance ** 2) / $omega}]
        if {abs($updated - $branch_c) < 1e-21} break
        set branch_c $updated
    }

    set inductor_g [expr {(1.0 / $inductor_q) / ($omega * $inductance * (1.0 + 1.0 / $inductor_q ** 2))}]
    set shunt_g [expr {$total_g / 2.0 - $inductor_g - $collector_g}]
    if {$shunt_g <= 0.0} {
        dilvec::fail [format "the inductor loss and the collectors already load the node below Q = %g, no shunt rppd is left" $q]
    }
    return [dict create \
        inductance $inductance series_r [expr {$omega * $inductance / $inductor_q}] parasitic_c $parasitic_c \
        device_c $device_c branch_c $branch_c total_c $total_c total_g $total_g match_r $match_r \
        inductor_g $inductor_g collector_g $collector_g shunt_r [expr {1.0 / $shunt_g}] series_c $series_c]
}

# Admittance of the node with every element, and the ratio of the load
# voltage to the node voltage
proc dilvec::output::node {omega collectors fixed elements load_ohm} {
    dict with elements {}
    set inductor [dilvec::vector::add \
        [dilvec::vector::inverse [list $series_r [expr {$omega * $inductance}]]] \
        [dilvec::vector::capacitor $omega $parasitic_c]]
    set branch [dilvec::vector::inverse [list $load_ohm [expr {-1.0 / ($omega * $series_c)}]]]
    set admittance [dilvec::vector::add $collectors $inductor]
    set admittance [dilvec::vector::add $admittance $branch]
    set admittance [dilvec::vector::add $admittance [list [expr {1.0 / $shunt_r}] [expr {$omega * $fixed}]]]
    set ratio [dilvec::vector::multiply [list $load_ohm 0.0] $branch]
    return [dict create admittance $admittance ratio $ratio]
}
