namespace eval ::dac_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests dac]

    # TOLERANCES
    # The model solves by bisection down to rounding, and the fit and the
    # linearity arithmetic are exact on data made by the same equations. A
    # factor of 2 moves a current by 100 % and a switch drop by millivolts, and
    # a swapped sign or swapped terminals change a value by its own size, so
    # all of them miss these by many orders.
    variable relative 1e-9
    variable volts 1e-9
    variable lsb 1e-9

    # Square-law devices made up for the hand values
    variable fits {
        unit {kp 200e-6 vth0 0.3 gamma 0.0 lambda 0.0 velocity 0.0}
        switch {kp 300e-6 vth0 0.4 gamma 0.0 lambda 0.0 velocity 0.0}
    }
    variable geometry {unit_w 10e-6 unit_l 1e-6 switch_l 0.13e-6 bit_w 10e-6 quad_w 100e-6}
    variable iref 50e-6
    variable logic 1.2
    variable output_v 0.55

    variable figures {
        full_scale_ma full_scale_ratio lsb_ua dnl_lsb inl_lsb linearity_lsb sign_balance_pct leak_pct
        unit_error_pct quad_drop_v bit_drop_v lv_max_v model_full_scale_ma model_gap_lsb output_ff output_ms
    }

    # HELPERS

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc failure {script} {
        if {[catch {uplevel 1 $script} message options]} {
            return [list [dict get $options -errorcode] $message]
        }
        return "no error"
    }

    proc printed {script} {
        variable captured ""
        chan push stdout [namespace code Capture]
        try {
            uplevel 1 $script
        } finally {
            chan pop stdout
        }
        return $captured
    }

    proc Capture {operation channel args} {
        variable captured
        switch -- $operation {
            initialize {
                return {initialize finalize write}
            }
            write {
                append captured [lindex $args 0]
                return ""
            }
        }
    }

    proc near {value reference tolerance} {
        expr {abs($value - $reference) <= $tolerance}
    }

    proc near_all {values references tolerance} {
        if {[llength $values] != [llength $references]} {
            return 0
        }
        foreach value $values reference $references {
            if {![near $value $reference $tolerance]} {
                return 0
            }
        }
        return 1
    }

    # Drop across a triode switch whose gate overdrive to the known terminal
    # is headroom: beta (headroom x + x^2/2) = current, by the quadratic formula
    proc drop {beta headroom current} {
        expr {-$headroom + sqrt($headroom * $headroom + 2.0 * $current / $beta)}
    }

    # Current, common node and unit drain of one code, by hand. A unit with a
    # non-zero lambda couples its current to its drain, so the hand value
    # iterates the switch drops and the unit current to a fixed point.
    proc hand_point {fits geometry vg logic v_out code} {
        dict with geometry {}
        set unit [dict get $fits unit]
        set switch [dict get $fits switch]
        set unit_beta [expr {[dict get $unit kp] * $unit_w / $unit_l}]
        set quad_beta [expr {[dict get $switch kp] * $quad_w / $switch_l}]
        set bit_beta [expr {[dict get $switch kp] * $bit_w / $switch_l}]
        set threshold [dict get $switch vth0]
        set saturated [expr {0.5 * $unit_beta * ($vg - [dict get $unit vth0]) ** 2}]
        set current $saturated
        for {set step 0} {$step < 200} {incr step} {
            set common [expr {$v_out - [drop $quad_beta [expr {$logic - $threshold - $v_out}] [expr {$code * $current}]]}]
            set drain [expr {$common - [drop $bit_beta [expr {$logic - $threshold - $common}] $current]}]
            set current [expr {$saturated * (1.0 + [dict get $unit lambda] * $drain)}]
        }
        return [dict create current [expr {$code * $current}] common $common drain $drain]
    }

    # The parts of a code point that miss a hand value
    proc misses {point hand} {
        variable relative
        variable volts
        set missed {}
        if {![near [dict get $point current] [dict get $hand current] [expr {$relative * abs([dict get $hand current])}]]} {
            lappend missed current
        }
        foreach node {common drain} {
            if {![near [dict get $point $node] [dict get $hand $node] $volts]} {
                lappend missed $node
            }
        }
        return $missed
    }

    # Probe currents of the fit deck made by the square law itself
    proc probe_currents {unit switch unit_l switch_l} {
        set currents [dict create]
        foreach {name kind vg vd vs} $dilvec::dac::probes {
            if {$kind eq "unit"} {
                dict set currents $name [dilvec::dac::current $unit $dilvec::dac::probe_um $unit_l $vg $vd $vs]
            } else {
                dict set currents $name [dilvec::dac::current $switch $dilvec::dac::probe_um $switch_l $vg $vd $vs]
            }
        }
        return $currents
    }

    proc fit_log {currents} {
        set lines {}
        dict for {name current} $currents {
            lappend lines "i(vd_$name) = [format %.12e [expr {-$current}]]"
        }
        return [join $lines \n]\n
    }

    # The keys of a parameter dict that miss the reference by more than a
    # relative tolerance, or an absolute one where the reference is zero
    proc wrong_keys {values reference} {
        variable relative
        set wrong {}
        dict for {key expected} $reference {
            set scale [expr {$expected == 0.0 ? 1.0 : abs($expected)}]
            if {![near [dict get $values $key] $expected [expr {$relative * $scale}]]} {
                lappend wrong $key
            }
        }
        return $wrong
    }

    # Tables of made-up currents in amps for summary, an LSB of 1 uA
    proc amps {microamps {scale 1.0}} {
        lmap value $microamps {expr {$value * $scale * 1e-6}}
    }

    # A project root under build/tests/dac with the design and limits files
    # and its own sizing, made once
    proc project {} {
        variable scratch
        variable project
        if {[info exists project]} {
            return $project
        }
        set folder [file join $scratch project]
        file delete -force $folder
        file mkdir [file join $folder design] [file join $folder signoff]
        file copy [dilvec::design::default_path $::root] [file join $folder design]
        file copy [dilvec::size::limits_path $::root] [file join $folder signoff]
        printed {
            dilvec::size::run $folder
        }
        set project $folder
        return $project
    }

    # The kit at tt as signoff's header gives it
    proc header {} {
        set folder [project]
        set models [dilvec::kit::models [dilvec::kit::root]]
        set path [file join $folder build inputs header.spice]
        file mkdir [file dirname $path]
        set lines [list "* tt"]
        foreach {library section} {
            cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ
            cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
        } {
            lappend lines ".lib [file join $models $library] $section"
        }
        lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".option seed=1" \
            ".temp 27" ".param vdd=1.8" ".param vdd_logic=1.2"
        dilvec::write_text $path [join $lines \n]\n
        return $path
    }

    # The bench run once at tt on the committed schematic netlist, as name
    # value pairs
    proc simulated {} {
        variable simulated
        if {[info exists simulated]} {
            return $simulated
        }
        set folder [project]
        set text [printed {
            dilvec::dac::run $folder dac --corner tt --out [file join $folder build bench tt] \
                --header [header] --netlist [file join $::root netlist tail_dac.spice]
        }]
        set simulated {}
        foreach line [split [string trim $text] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                error "cannot read '$line'"
            }
            lappend simulated $name $value
        }
        return $simulated
    }

    # MODEL AGAINST THE HAND VALUE

    test dac-1.1 {the diode gate is vth0 + sqrt(2 iref / (kp W/L))} -body {
        variable fits
        variable geometry
        variable iref
        variable volts
        set hand [expr {0.3 + sqrt(2.0 * $iref / (200e-6 * 10.0))}]
        list [near [dilvec::dac::gate $fits $geometry $iref] $hand $volts] [format %.4f $hand]
    } -result {1 0.5236}

    test dac-1.2 {at code 40 the current is 40 iref and the quadrant switch drop solves the triode law} -body {
        variable fits
        variable geometry
        variable iref
        variable logic
        variable output_v
        variable relative
        set vg [dilvec::dac::gate $fits $geometry $iref]
        set point [dilvec::dac::code_point $fits $geometry $vg $logic $output_v 40]
        set hand [hand_point $fits $geometry $vg $logic $output_v 40]
        list [misses $point $hand] [near [dict get $hand current] [expr {40 * $iref}] [expr {$relative * 40 * $iref}]] \
            [format %.4f [dict get $hand common]] [expr {[dict get $hand drain] > $vg - 0.3}]
    } -result {{} 1 0.5175 1}

    test dac-1.3 {with a unit lambda the code point is the hand value} -body {
        variable geometry
        variable logic
        variable output_v
        set flat $::dac_test::fits
        set sloped $flat
        dict set sloped unit lambda 0.25
        set vg 0.5236
        set point [dilvec::dac::code_point $sloped $geometry $vg $logic $output_v 40]
        list [misses $point [hand_point $sloped $geometry $vg $logic $output_v 40]] \
            [misses $point [hand_point $flat $geometry $vg $logic $output_v 40]]
    } -result {{} {current common drain}}

    test dac-1.4 {a doubled kp of the unit or the switch, or a doubled code, misses the hand value} -body {
        variable geometry
        variable logic
        variable output_v
        set fits $::dac_test::fits
        set unit_doubled $fits
        dict set unit_doubled unit kp 400e-6
        set switch_doubled $fits
        dict set switch_doubled switch kp 600e-6
        set vg 0.5236
        set hand [hand_point $fits $geometry $vg $logic $output_v 40]
        list [misses [dilvec::dac::code_point $unit_doubled $geometry $vg $logic $output_v 40] $hand] \
            [misses [dilvec::dac::code_point $switch_doubled $geometry $vg $logic $output_v 40] $hand] \
            [misses [dilvec::dac::code_point $fits $geometry $vg $logic $output_v 80] $hand]
    } -result {{current common drain} {common drain} {current common drain}}

    test dac-1.5 {code 0 carries no current and leaves the common node at the output} -body {
        variable fits
        variable geometry
        dilvec::dac::code_point $fits $geometry 0.5236 1.2 0.55 0
    } -result {current 0.0 common 0.55 drain 0.0}

    test dac-1.6 {a reference current that no gate below 3 V can carry fails instead of clamping} -body {
        variable fits
        variable geometry
        failure {dilvec::dac::gate $fits $geometry 1.0}
    } -result {DILVEC {no solution between 0 and 3 V}}

    # SQUARE LAW

    test dac-2.1 {saturation and triode currents are the hand values} -body {
        variable relative
        set device {kp 200e-6 vth0 0.3 gamma 0.0 lambda 0.1 velocity 0.0}
        set fast {kp 200e-6 vth0 0.3 gamma 0.0 lambda 0.1 velocity 2.0}
        # beta 2 mA/V2, overdrive 0.2 V
        set saturated [expr {2e-3 * 0.5 * 0.2 * 0.2 * (1.0 + 0.1 * 1.0)}]
        set triode [expr {2e-3 * (0.2 * 0.1 - 0.5 * 0.1 * 0.1) * (1.0 + 0.1 * 0.1)}]
        set slowed [expr {$triode / (1.0 + 2.0 * 0.1)}]
        list [near [dilvec::dac::current $device 10.0 1.0 0.5 1.0 0.0] $saturated [expr {$relative * $saturated}]] \
            [near [dilvec::dac::current $device 10.0 1.0 0.5 0.1 0.0] $triode [expr {$relative * $triode}]] \
            [near [dilvec::dac::current $fast 10.0 1.0 0.5 0.1 0.0] $slowed [expr {$relative * $slowed}]] \
            [near [dilvec::dac::current $device 10.0 1.0 0.5 0.1 0.0] $saturated [expr {$relative * $saturated}]]
    } -result {1 1 1 0}

    # With velocity saturation the triode form peaks below vds = vov, at
    # (sqrt(1 + 2 theta vov) - 1)/theta, and the current must stay there.
    test dac-2.2 {the current is continuous where it saturates and never falls as vds rises} -body {
        variable relative
        set result {}
        foreach velocity {0.0 2.0} {
            set device [dict create kp 200e-6 vth0 0.3 gamma 0.0 lambda 0.0 velocity $velocity]
            set knee [expr {$velocity > 0.0 ? (sqrt(1.0 + 2.0 * $velocity * 0.2) - 1.0) / $velocity : 0.2}]
            set at [dilvec::dac::current $device 10.0 1.0 0.5 $knee 0.0]
            set below [dilvec::dac::current $device 10.0 1.0 0.5 [expr {$knee - 1e-9}] 0.0]
            set above [dilvec::dac::current $device 10.0 1.0 0.5 [expr {$knee + 0.1}] 0.0]
            set hand [expr {2e-3 * (0.2 * $knee - 0.5 * $knee * $knee) / (1.0 + $velocity * $knee)}]
            set rising 1
            set last 0.0
            for {set step 1} {$step <= 60} {incr step} {
                set value [dilvec::dac::current $device 10.0 1.0 0.5 [expr {$step * 0.01}] 0.0]
                if {$value < $last} {
                    set rising 0
                }
                set last $value
            }
            lappend result [near $at $hand [expr {$relative * $hand}]] \
                [near $below $at [expr {1e-6 * $at}]] [near $above $at [expr {$relative * $at}]] $rising
        }
        set result
    } -result {1 1 1 1 1 1 1 1}

    test dac-2.3 {no current below threshold, at vds = 0 or with the drain below the source} -body {
        set device {kp 200e-6 vth0 0.3 gamma 0.0 lambda 0.1 velocity 0.0}
        list [dilvec::dac::current $device 10.0 1.0 0.29 1.0 0.0] [dilvec::dac::current $device 10.0 1.0 0.3 1.0 0.0] \
            [dilvec::dac::current $device 10.0 1.0 1.0 0.4 0.4] [dilvec::dac::current $device 10.0 1.0 1.0 0.3 0.4]
    } -result {0.0 0.0 0.0 0.0}

    test dac-2.4 {a raised source raises the threshold by the body effect} -body {
        variable relative
        set device {kp 200e-6 vth0 0.3 gamma 0.5 lambda 0.0 velocity 0.0}
        set flat [dict replace $device gamma 0.0]
        set threshold [expr {0.3 + 0.5 * (sqrt(0.8 + 0.2) - sqrt(0.8))}]
        set hand [expr {2e-3 * 0.5 * (0.5 - $threshold) ** 2}]
        set raised [dilvec::dac::current $device 10.0 1.0 0.7 1.2 0.2]
        list [near $raised $hand [expr {$relative * $hand}]] \
            [expr {$raised < [dilvec::dac::current $flat 10.0 1.0 0.7 1.2 0.2]}] \
            [expr {[dilvec::dac::current $device 10.0 1.0 0.5 1.0 0.0] == [dilvec::dac::current $flat 10.0 1.0 0.5 1.0 0.0]}]
    } -result {1 1 1}

    # FIT TO THE KIT

    test dac-3.1 {the fit recovers kp, vth0, lambda, gamma and velocity from currents of the square law} -body {
        # The fit gives the unit the switch's gamma, which no unit probe sees
        # with its source on ground, and the switch no lambda.
        set unit {kp 250e-6 vth0 0.22 gamma 0.12 lambda 0.33 velocity 0.0}
        set switch {kp 260e-6 vth0 0.48 gamma 0.12 lambda 0.0 velocity 0.9}
        set fits [dilvec::dac::fit [probe_currents $unit $switch 0.76 0.13] 0.76 0.13]
        list [wrong_keys [dict get $fits unit] $unit] [wrong_keys [dict get $fits switch] $switch]
    } -result {{} {}}

    test dac-3.2 {the fit misses devices whose kp is doubled or whose lengths are swapped} -body {
        set unit {kp 250e-6 vth0 0.22 gamma 0.12 lambda 0.33 velocity 0.0}
        set switch {kp 260e-6 vth0 0.48 gamma 0.12 lambda 0.0 velocity 0.9}
        set doubled [dilvec::dac::fit [probe_currents [dict replace $unit kp 500e-6] $switch 0.76 0.13] 0.76 0.13]
        set swapped [dilvec::dac::fit [probe_currents $unit $switch 0.76 0.13] 0.13 0.76]
        list [wrong_keys [dict get $doubled unit] $unit] [wrong_keys [dict get $swapped unit] $unit] \
            [wrong_keys [dict get $swapped switch] $switch]
    } -result {kp kp kp}

    test dac-3.3 {the probe currents are read from the printed lines, each into its drain} -body {
        set currents [probe_currents {kp 250e-6 vth0 0.22 gamma 0.12 lambda 0.33 velocity 0.0} \
            {kp 260e-6 vth0 0.48 gamma 0.12 lambda 0.0 velocity 0.9} 0.76 0.13]
        set read [dilvec::dac::fit_currents "No. of Data Rows : 1\n[fit_log $currents]Note: done\n"]
        list [dict keys $read] [wrong_keys $read $currents]
    } -result {{sat_low sat_high clm_low clm_high lin_low lin_high body_low body_high body_wide} {}}

    test dac-3.4 {a fit log missing a probe or with a garbled number fails} -body {
        set currents [probe_currents {kp 250e-6 vth0 0.22 gamma 0.12 lambda 0.33 velocity 0.0} \
            {kp 260e-6 vth0 0.48 gamma 0.12 lambda 0.0 velocity 0.9} 0.76 0.13]
        set missing [fit_log [dict remove $currents body_wide]]
        set garbled [regsub -line {^(i\(vd_clm_low\) = )\S+$} [fit_log $currents] {\1-1.5x-04}]
        list [failure {dilvec::dac::fit_currents $missing}] [failure {dilvec::dac::fit_currents $garbled}]
    } -result {{DILVEC {the fit run printed no current of probe body_wide}} {DILVEC {the fit run printed no current of probe clm_low}}}

    # LINEARITY

    test dac-4.1 {endpoint DNL and INL of a table with one step just past 0.5 LSB} -body {
        variable lsb
        # an LSB of 2 uA above an offset of 0.3 uA
        set currents [lmap code {0 1 2.51 3.02 4 5 6 7} {expr {0.3e-6 + 2e-6 * $code}}]
        set law [dilvec::dac::linearity $currents]
        set summary [dilvec::dac::summary [dict create s $currents x $currents s_off {0 0} x_off {0 0}] 2e-6]
        list [near [dict get $law lsb] 2e-6 1e-15] \
            [near_all [dict get $law dnl] {0.0 0.51 -0.49 -0.02 0.0 0.0 0.0} $lsb] \
            [near_all [dict get $law inl] {0.0 0.0 0.51 0.02 0.0 0.0 0.0 0.0} $lsb] \
            [near [dict get $summary linearity_lsb] 0.51 $lsb]
    } -result {1 1 1 1}

    test dac-4.2 {endpoint DNL and INL of a table with one step just inside 0.5 LSB} -body {
        variable lsb
        set currents [lmap code {0 1 2.49 3 4 5 6 7} {expr {0.3e-6 + 2e-6 * $code}}]
        set law [dilvec::dac::linearity $currents]
        set summary [dilvec::dac::summary [dict create s $currents x $currents s_off {0 0} x_off {0 0}] 2e-6]
        list [near_all [dict get $law dnl] {0.0 0.49 -0.49 0.0 0.0 0.0 0.0} $lsb] \
            [near_all [dict get $law inl] {0.0 0.0 0.49 0.0 0.0 0.0 0.0 0.0} $lsb] \
            [near [dict get $summary linearity_lsb] 0.49 $lsb]
    } -result {1 1 1}

    test dac-4.3 {a falling table, a table of one code and a current that is not a number fail} -body {
        list [failure {dilvec::dac::linearity {7e-6 5e-6 3e-6 1e-6}}] [failure {dilvec::dac::linearity {1e-6}}] \
            [failure {dilvec::dac::linearity {0.0 1e-6 nan 3e-6}}]
    } -result {{DILVEC {the code table does not rise from its first code to its last}} {DILVEC {a code table needs at least two codes, it has 1}} {DILVEC {'nan' in the code table is not a current}}}

    test dac-5.1 {the worst entry is the largest magnitude, first or last, of either sign} -body {
        list [dilvec::dac::worst {3.0 -1.0 2.0}] [dilvec::dac::worst {1.0 2.0 -5.0}] \
            [dilvec::dac::worst {-4.0 1.0 2.0}] [dilvec::dac::worst {1.0 -2.0 4.0}]
    } -result {{0 3.0} {2 -5.0} {0 -4.0} {2 4.0}}

    test dac-5.2 {on a tie the first entry wins, and an empty list fails} -body {
        list [dilvec::dac::worst {1.0 -2.0 2.0}] [dilvec::dac::worst {2.0 -2.0}] [failure {dilvec::dac::worst {}}]
    } -result {{1 -2.0} {0 2.0} {DILVEC {no value to take the worst of}}}

    test dac-6.1 {the table lists every code in order, and a missing or an extra code fails} -body {
        list [dilvec::dac::table {2 2e-6 0 0.0 1 1e-6} 3] [failure {dilvec::dac::table {0 0.0 2 2e-6} 3}] \
            [failure {dilvec::dac::table {0 0.0 1 1e-6 2 2e-6 3 3e-6} 3}]
    } -result {{0.0 1e-6 2e-6} {DILVEC {code 1 is missing from the code table}} {DILVEC {the code table holds 4 codes, not 3}}}

    # SUMMARY OF BOTH SIGNS

    test dac-7.1 {with the worst in the crossed table the summary takes it, and its code} -body {
        variable relative
        variable lsb
        # the crossed LSB is 1.005 uA, its code 2 sits 0.1 LSB low and code 3 0.3 LSB high
        set tables [dict create s [amps {0 1 2.1 3 4}] x [amps {0 1 1.9 3.3 4} 1.005] \
            s_off [amps {0 0.001 -0.003 0 0}] x_off [amps {0 0 0.002 0 0}]]
        set summary [dilvec::dac::summary $tables 0.98e-6]
        list [near [dict get $summary dnl_lsb] 0.4 $lsb] [dict get $summary dnl_code] \
            [near [dict get $summary inl_lsb] 0.3 $lsb] [dict get $summary inl_code] \
            [near [dict get $summary linearity_lsb] 0.4 $lsb] \
            [near [dict get $summary full_scale_ma] 4e-3 1e-12] \
            [near [dict get $summary full_scale_ratio] [expr {4.0 / (4 * 0.98)}] $relative] \
            [near [dict get $summary lsb_ua] 1.0 $relative] \
            [near [dict get $summary sign_balance_pct] 0.5 1e-9] \
            [near [dict get $summary leak_pct] [expr {100.0 * 0.003 / 4.0}] 1e-9]
    } -result {1 3 1 3 1 1 1 1 1 1}

    test dac-7.2 {with the worst in the straight table, negative, the summary takes its magnitude and its code} -body {
        variable relative
        variable lsb
        set tables [dict create s [amps {0 0.6 1.9 3 4}] x [amps {0 1 2.1 3 4} 0.99] \
            s_off [amps {0 0 0 0 0}] x_off [amps {0 -0.0004 0 0 0.0002}]]
        set summary [dilvec::dac::summary $tables 1e-6]
        list [near [dict get $summary dnl_lsb] 0.4 $lsb] [dict get $summary dnl_code] \
            [near [dict get $summary inl_lsb] 0.4 $lsb] [dict get $summary inl_code] \
            [near [dict get $summary full_scale_ratio] 1.0 $relative] \
            [near [dict get $summary sign_balance_pct] 1.0 1e-9] \
            [near [dict get $summary leak_pct] 0.01 1e-9]
    } -result {1 1 1 1 1 1 1}

    # Code 1 carries one unit and code 2 of a four-code table its MSB of two
    # units, so the unit error is code 1 over half of code 2, less one.
    test dac-7.3 {the unit error is code 1 against its share of the MSB, in either direction} -body {
        variable relative
        set result {}
        foreach first {1.02 0.97} {
            set tables [dict create s [amps [list 0 $first 2.0 3.0]] x [amps {0 1 2 3}] \
                s_off [amps {0 0 0 0}] x_off [amps {0 0 0 0}]]
            set error [dict get [dilvec::dac::summary $tables 1e-6] unit_error_pct]
            set hand [expr {100.0 * ($first / (2.0 / 2) - 1.0)}]
            lappend result [near $error $hand [expr {$relative * 100}]] [format %.2f $error]
        }
        set result
    } -result {1 2.00 1 -3.00}

    # SHAPE GAP

    test dac-8.1 {a law and twice that law have no gap, and a code moved by 0.3 LSB gives 0.3} -body {
        variable lsb
        set law [amps {0 1 2 3 4 5 6 7}]
        set moved [amps {0 1 2 3.3 4 5 6 7}]
        list [dilvec::dac::shape_gap $law [lmap value $law {expr {2.0 * $value}}]] \
            [near [dilvec::dac::shape_gap $law $moved] 0.3 $lsb] \
            [near [dilvec::dac::shape_gap $moved [lmap value $law {expr {2.0 * $value}}]] 0.3 $lsb]
    } -result {0.0 1 1}

    test dac-8.2 {code laws of unequal length fail} -body {
        failure {dilvec::dac::shape_gap [amps {0 1 2 3}] [amps {0 1 2}]}
    } -result {DILVEC {the code laws to compare differ in length or are empty}}

    # VALUES OF A RUN

    test dac-9.1 {name = value lines are read by segment in lower case, and other lines are passed over} -body {
        dilvec::dac::segments [join {
            "vddl = 9.9"
            "@@ c00s"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
            "No. of Data Rows : 1"
            "xdac.com = 5.174e-01"
            "Vs#branch = -2.0e-03"
            "xdac.com = 5.174e-01"
            "@@ c01s"
            "vddl = 1.200000e+00"
        } \n]
    } -result {c00s {xdac.com 5.174e-01 vs#branch -2.0e-03} c01s {vddl 1.200000e+00}}

    test dac-9.2 {a name given twice with two values, a segment given twice and a value that is no number fail} -body {
        list [failure {dilvec::dac::segments "@@ c00s\nvddl = 1.2\nVDDL = 1.3\n"}] \
            [failure {dilvec::dac::segments "@@ c00s\nvddl = 1.2\n@@ c00s\nvddl = 1.2\n"}] \
            [failure {dilvec::dac::segments "@@ c00s\nvs#branch = nan\n"}]
    } -result {{DILVEC {ngspice printed vddl twice in c00s, as 1.2 and 1.3}} {DILVEC {the run printed the segment c00s twice}} {DILVEC {ngspice printed vs#branch = nan in c00s}}}

    test dac-9.3 {the header's logic level is read once, and a missing or doubled one fails} -body {
        variable scratch
        file mkdir $scratch
        set result {}
        foreach {name text} {
            good "* tt\n.temp 27\n.param vdd=1.8\n.param vdd_logic=1.08\n"
            missing "* tt\n.param vdd=1.8\n"
            doubled "* tt\n.param vdd_logic=1.2\n.param vdd_logic=1.3\n"
        } {
            set path [file join $scratch header_$name.spice]
            dilvec::write_text $path $text
            lappend result [failure {dilvec::dac::logic_level $path}]
        }
        lset result 0 [dilvec::dac::logic_level [file join $scratch header_good.spice]]
        set result
    } -match glob -result {1.08 {DILVEC {*header_missing.spice sets vdd_logic 0 times, not once to a positive number}} {DILVEC {*header_doubled.spice sets vdd_logic 2 times, not once to a positive number}}}

    # DEVICES OF A NETLIST

    test dac-10.1 {the extracted cell is read to its ports and its sg13_lv devices} -body {
        variable cases
        dilvec::dac::devices [file join $cases dac_extracted.spice] tail_dac
    } -result {ports {IREF D0 D1 S TAILS VDDL VSS} devices {X0 {n0 IREF VSS VSS} X1 {COM D0 n0 VSS} X3 {SB S VDDL VDDL} X4 {COM D1 n1 VSS}}}

    test dac-10.2 {a MOS line with too few nets, no subcircuit, no .ends or no sg13_lv device fails} -body {
        variable cases
        set result {}
        foreach name {short other unended empty} {
            lappend result [failure {dilvec::dac::devices [file join $cases dac_extracted_$name.spice] tail_dac}]
        }
        set result
    } -match glob -result {{DILVEC {*dac_extracted_short.spice: cannot read the MOS line 'X1 COM D0 n0 sg13_lv_nmos w=10u l=0.13u'}} {DILVEC {*dac_extracted_other.spice holds no .subckt tail_dac}} {DILVEC {*dac_extracted_unended.spice: .subckt tail_dac has no .ends}} {DILVEC {*dac_extracted_empty.spice: .subckt tail_dac holds no sg13_lv device}}}

    test dac-10.3 {a subcircuit instance, which would hide devices, and a second tail_dac fail} -body {
        variable scratch
        variable cases
        file mkdir $scratch
        set text [slurp [file join $cases dac_extracted.spice]]
        set nested [file join $scratch dac_nested.spice]
        dilvec::write_text $nested [string map {".ends" "X9 COM D1 unit_pair\n.ends"} $text]
        set twice [file join $scratch dac_twice.spice]
        dilvec::write_text $twice $text$text
        list [failure {dilvec::dac::devices $nested tail_dac}] [failure {dilvec::dac::devices $twice tail_dac}]
    } -match glob -result {{DILVEC {*dac_nested.spice: 'X9 COM D1 unit_pair' is no kit device that the bench knows}} {DILVEC {*dac_twice.spice holds .subckt tail_dac twice}}}

    # VOLTAGE STRESS

    test dac-11.1 {the largest spread over the segments is found with the worst device first or last} -body {
        set outside [dilvec::dac::Outside {IREF D0 S TAILS TAILX VDDL VSS} 1]
        set segments [dict create]
        foreach tag {c00s c01s c00x c01x} {
            dict set segments $tag [dict create iref 0.45 d0 0.0 sign 0.0 tails 0.55 tailx 0.55 vddl 1.2 \
                xdac.n0 0.5 xdac.com 0.52]
        }
        # A gate at 1.2 V over a body on ground gives 1.2 V, and a common node
        # at 1.4 V in the last segment or a reference node at 1.6 V in the first more.
        dict set segments c01x xdac.com 1.4
        set first [dict create devices {XB {COM D0 N0 VSS} XA {N0 IREF VSS VSS}}]
        set last [dict create devices {XA {N0 IREF VSS VSS} XB {COM D0 N0 VSS}}]
        set early [dict replace $segments c01x [dict replace [dict get $segments c01x] xdac.com 0.52] \
            c00s [dict replace [dict get $segments c00s] iref 1.6]]
        list [dilvec::dac::stress $segments $first $outside] [dilvec::dac::stress $segments $last $outside] \
            [dilvec::dac::stress $early $first $outside] [dilvec::dac::stress $early $last $outside]
    } -result {{1.4 XB c01x} {1.4 XB c01x} {1.6 XA c00s} {1.6 XA c00s}}

    test dac-11.3 {of two equal spreads the first device and segment are kept} -body {
        set outside [dilvec::dac::Outside {IREF D0 S TAILS TAILX VDDL VSS} 1]
        set segments [dict create c00s {iref 0.45 d0 1.2 vddl 1.2 xdac.n0 0.0 xdac.com 0.5} \
            c00x {iref 0.45 d0 1.2 vddl 1.2 xdac.n0 0.0 xdac.com 0.5}]
        set cell [dict create devices {XB {COM D0 N0 VSS} XA {N0 D0 VSS VSS}}]
        dilvec::dac::stress $segments $cell $outside
    } -result {1.2 XB c00s}

    test dac-11.2 {a missing node voltage fails} -body {
        set outside [dilvec::dac::Outside {IREF D0 S TAILS TAILX VDDL VSS} 1]
        set segments [dict create c00s {iref 0.45 vddl 1.2 xdac.n0 0.5} c00x {iref 0.45 vddl 1.2}]
        failure {dilvec::dac::stress $segments [dict create devices {XA {N0 IREF VSS VSS}}] $outside}
    } -result {DILVEC {the run printed no xdac.n0 (the voltage of N0 at c00x)}}

    # BENCH DECK

    test dac-12.1 {each port is tied to its net outside, and a wrong port count fails} -body {
        set ports {IREF D0 D1 D2 D3 D4 D5 S TAILS TAILX VDDL VSS}
        list [dilvec::dac::Outside $ports 6] [failure {dilvec::dac::Outside [lrange $ports 0 end-1] 6}]
    } -result {{iref iref d0 d0 d1 d1 d2 d2 d3 d3 d4 d4 d5 d5 s sign tails tails tailx tailx vddl vddl vss 0} {DILVEC {tail_dac has the ports 'IREF D0 D1 D2 D3 D4 D5 S TAILS TAILX VDDL', not 12 ports}}}

    # Code 37 is 100101, so D0, D2 and D5 are high.
    test dac-12.2 {the deck steps one cell through 128 points, code 37 with D0 D2 D5 high, in one thread} -body {
        set sizing {dac.bits 6 dac.full_scale.tt_ma 4.0}
        set ports {IREF D0 D1 D2 D3 D4 D5 S TAILS TAILX VDDL VSS}
        set text [dilvec::dac::bench_deck {emitter_v 0.55 f_center_ghz 60} $sizing {name tt} /h/header.spice /n/tail_dac.spice $ports 1.2]
        set lines [split $text \n]
        set at [lsearch -exact $lines {echo "@@ c37x" >> dac_values.txt}]
        list [lindex $lines 0] [string match "* generated by bin/dilvec bench dac *" [lindex $lines 1]] \
            [regexp -all -inline -line {^X.*$} $text] \
            [regexp -all -line {^echo "@@ c\d\d[sx]" >> dac_values.txt$} $text] \
            [regexp -all -line {^op$} $text] \
            [lrange $lines [expr {$at - 8}] [expr {$at - 1}]] \
            [regexp -all -inline -line {^(?:ac|let) .*$} $text] \
            [expr {{.include "/h/header.spice"} in $lines}] [expr {{.include "/n/tail_dac.spice"} in $lines}] \
            [regexp -all -line {^set num_threads=1$} $text] \
            [regexp -all -inline -line {^\.param .*$} $text]
    } -result {{tail_dac bench at corner tt} 1 {{Xdac iref d0 d1 d2 d3 d4 d5 sign tails tailx vddl 0 tail_dac}} 128 129 {{alter vd0 dc=1.2} {alter vd1 dc=0} {alter vd2 dc=1.2} {alter vd3 dc=0} {alter vd4 dc=0} {alter vd5 dc=1.2} {alter vsign dc=1.2} op} {{ac lin 1 60000000000 60000000000} {let admittance = -vs#branch} {let output_ff = imag(admittance) / 376991118431 * 1e15} {let output_ms = real(admittance) * 1e3}} 1 1 1 {{.param iref=6.34921e-05 emitter=0.55}}}

    # KIT MISMATCH AND ARRAY

    test dac-13.1 {the kit gives 3.9 mV um, 0.5 % um, 4 nm and 2 nm} -body {
        set pelgrom [dilvec::dac::pelgrom [dilvec::kit::root]]
        list [near [dict get $pelgrom avt] 3.9e-3 1e-12] [near [dict get $pelgrom abeta] 0.005 1e-12] \
            [near [dict get $pelgrom dw] 4e-9 1e-15] [near [dict get $pelgrom dl] 2e-9 1e-15]
    } -result {1 1 1 1}

    test dac-13.2 {the sigma of a 9.16 x 0.76 um unit at 0.2 V is the hand value} -body {
        variable relative
        set hand [expr {sqrt(((2.0 * 3.9e-3 / 0.2) ** 2 + 0.005 ** 2) / (9.16 * 0.76)
            + (4e-9 / 9.16e-6) ** 2 + (2e-9 / 0.76e-6) ** 2)}]
        set sigma [dilvec::dac::unit_sigma {avt 3.9e-3 abeta 0.005 dw 4e-9 dl 2e-9} 9.16 0.76 0.2]
        list [near $sigma $hand [expr {$relative * $hand}]] [format %.4f $hand]
    } -result {1 0.0151}

    test dac-13.3 {six bits need 36 dummies, and five bits do not form a square} -body {
        list [dilvec::dac::Dummies 6] [failure {dilvec::dac::Dummies 5}]
    } -result {36 {DILVEC {the 5-bit DAC's 32 units do not form a square array}}}

    # A second simulation of the unit's sigma: 400 units of the sized
    # geometry at tt, 40 to a run under ten seeds of the kit's mismatch
    # library, each at the gate that the square law gives the unit current.
    # The square law's gm/I of 2/Vov lies about 5 % above the kit's, and the
    # estimate itself scatters by about 4 %, so the two agree within 20 %,
    # where a factor of 2 or a missing term of the threshold would not.
    test dac-13.4 {the unit sigma of the sizing agrees with a Monte Carlo run of the kit} -body {
        variable scratch
        set folder [project]
        set sizing [dilvec::size::load $folder]
        set design [dilvec::design::load [dilvec::design::default_path $folder]]
        set width [dict get $sizing dac.unit.w_um]
        set length [dict get $sizing dac.unit.l_um]
        set limits [dilvec::kit::limits [dilvec::size::limits_path $folder]]
        set tt [dilvec::kit::corner $limits tt]
        set fits [dilvec::dac::characterise [file join $scratch units fit] $tt $length [dict get $sizing dac.switch.l_um]]
        set gate [dilvec::dac::gate $fits [dilvec::dac::geometry $sizing] [expr {[dict get $sizing dac.unit.ua] * 1e-6}]]
        set models [dilvec::kit::models [dilvec::kit::root]]
        set currents {}
        for {set seed 1} {$seed <= 10} {incr seed} {
            set run [file join $scratch units seed$seed]
            file mkdir $run
            file delete [file join $run units.txt]
            set lines [list "unit mismatch, seed $seed" ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch" \
                ".option seed=$seed" ".temp 27" "Vg g 0 [format %.6f $gate]"]
            for {set unit 0} {$unit < 40} {incr unit} {
                lappend lines "Vd$unit d$unit 0 0.5" "X$unit d$unit g 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1 m=1"
            }
            lappend lines ".control" "set num_threads=1" "op"
            for {set unit 0} {$unit < 40} {incr unit} {
                lappend lines "print i(vd$unit) >> units.txt"
            }
            lappend lines ".endc" ".end"
            dilvec::write_text [file join $run units.sp] [join $lines \n]\n
            dilvec::ngspice $run units "unit mismatch seed $seed"
            foreach {- value} [regexp -all -inline -line {^\S+\s*=\s*(\S+)\s*$} [slurp [file join $run units.txt]]] {
                lappend currents [expr {-$value}]
            }
        }
        set mean [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
        set square 0.0
        foreach current $currents {
            set square [expr {$square + ($current - $mean) ** 2}]
        }
        set measured [expr {sqrt($square / ([llength $currents] - 1)) / $mean}]
        set hand [dilvec::dac::unit_sigma [dilvec::dac::pelgrom [dilvec::kit::root]] $width $length \
            [dict get $design dac_unit_overdrive_v]]
        list [llength $currents] [expr {abs($measured / $hand - 1.0) < 0.2}] [format "%.2f %%, hand %.2f %%" \
            [expr {100 * $measured}] [expr {100 * $hand}]]
    } -match glob -result {400 1 *}

    # REFERENCE
    # The full scale at each corner follows the PTAT current of the sized
    # current reference, scaled so that the nominal corner gives the design's.

    test dac-14.1 {at the nominal corner the full scale is the design's exactly} -body {
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        expr {[dict get [dilvec::size::load [project]] dac.full_scale.tt_ma] == [dict get $design dac_full_scale_ma]}
    } -result 1

    # The hand value is VT ln(N)/R, so the ratio of two corners is the ratio of
    # their absolute temperatures over the ratio of their rppd. The model adds
    # the emitter resistance and lies about 1.5 % above it at slow_hot, so 3 %
    # holds it while a swapped sense (0.92) or a factor of 2 misses by far.
    test dac-14.2 {the full scale at the other corners moves as the reference current and near its hand value} -body {
        set sizing [dilvec::size::load [project]]
        set result {}
        foreach corner {slow_hot fast_cold} {
            set scale [expr {[dict get $sizing dac.full_scale.${corner}_ma] / [dict get $sizing dac.full_scale.tt_ma]}]
            set current [expr {[dict get $sizing ref.current.${corner}_ua] / [dict get $sizing ref.current.tt_ua]}]
            lappend result [near $scale $current 1e-4]
        }
        set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
        set tt [dilvec::kit::corner $limits tt]
        set hot [dilvec::kit::corner $limits slow_hot]
        set resistance {}
        foreach corner [list $tt $hot] {
            set model [dilvec::output::rppd_model [dilvec::kit::root] [dict get $corner res]]
            lappend resistance [dict get [dilvec::output::rppd $model [dict get $sizing ref.r.w_um] \
                [dict get $sizing ref.r.l_um] [dict get $corner temp]] ohm]
        }
        set hand [expr {([dict get $hot temp] + 273.15) / ([dict get $tt temp] + 273.15) \
            * [lindex $resistance 0] / [lindex $resistance 1]}]
        set scale [expr {[dict get $sizing dac.full_scale.slow_hot_ma] / [dict get $sizing dac.full_scale.tt_ma]}]
        lappend result [near $scale $hand [expr {0.03 * $hand}]] [near $scale [expr {1.0 / $hand}] [expr {0.03 * $hand}]]
    } -result {1 1 1 0}

    # RUN AT TT ON THE SCHEMATIC

    test dac-15.1 {at tt every figure is printed once, as a number} -body {
        variable figures
        set simulated [simulated]
        list [expr {[lsort [dict keys $simulated]] eq [lsort $figures]}] [expr {[llength $simulated] == 2 * [llength $figures]}] \
            [lsort -unique [lmap {name value} $simulated {dilvec::is_number $value}]]
    } -result {1 1 1}

    # A gate at VDDL over a grounded body is the largest spread in the cell.
    test dac-15.2 {at tt the largest LV voltage is vdd_logic and the full scale is near 63 iref} -body {
        set simulated [simulated]
        set limits [dilvec::kit::limits [dilvec::size::limits_path [project]]]
        set logic [dict get [dilvec::kit::corner $limits tt] params vdd_logic]
        set iref [expr {[dict get [dilvec::size::load [project]] dac.full_scale.tt_ma] / 63.0}]
        list [near [dict get $simulated lv_max_v] $logic 1e-3] \
            [near [dict get $simulated full_scale_ma] [expr {63 * $iref}] [expr {0.1 * 63 * $iref}]] $logic
    } -result {1 1 1.2}

    test dac-15.3 {at tt codes.txt holds a row for each of the 64 codes} -body {
        simulated
        set text [slurp [file join [project] build bench tt codes.txt]]
        set rows [lmap line [split [string trim $text] \n] {expr {[string match "#*" $line] ? [continue] : $line}}]
        list [llength $rows] [lmap row [lrange $rows 0 1] {lindex $row 0}] [lindex [lindex $rows end] 0]
    } -result {64 {0 1} 63}

    # COMMAND

    test dac-16.1 {a missing netlist file fails} -body {
        failure {dilvec::dac::run [project] dac --corner tt --out [file join [project] build nothing] \
            --header [header] --netlist [file join [project] build missing tail_dac.spice]}
    } -match glob -result {DILVEC {*missing/tail_dac.spice: file not found}}

    test dac-16.2 {an unknown corner fails} -body {
        failure {dilvec::dac::run [project] dac --corner nokit_corner --out [file join [project] build nothing] \
            --header [header] --netlist [file join $::root netlist tail_dac.spice]}
    } -match glob -result {DILVEC {unknown corner 'nokit_corner'*}}

    test dac-16.3 {a bench that dilvec does not have, or none, fails with the usage} -body {
        list [failure {dilvec::bench::command [project] vga --corner tt}] [failure {dilvec::bench::command [project]}] \
            [failure {dilvec::dac::run [project] polyphase --corner tt}]
    } -result {{DILVEC {usage: dilvec bench polyphase|dac|reference|stress ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?}} {DILVEC {usage: dilvec bench polyphase|dac|reference|stress ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?}} {DILVEC {usage: dilvec bench dac ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?}}}
}
namespace delete ::dac_test
