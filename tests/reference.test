namespace eval ::reference_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests reference]

    # TOLERANCES
    # The hand equations, the arithmetic of the figures and the bisection are
    # exact to rounding, so a factor of 2 or a swapped sign misses them by
    # many orders.
    variable relative 1e-9
    variable volts 1e-9

    # The VBIC card's emitter resistance puts the PTAT current about 5 % above
    # VT ln(N)/R. A factor of 2 in the current, the ratio or R lies 50 % or
    # 100 % away, far outside 10 %.
    variable model_band 0.10

    # The sized lengths sit on the 5 nm grid, which moves the emitter by a
    # fraction of a millivolt. Half or twice the feed or RB moves it by half
    # or all of the drop across RB, 90 mV or more, and R1 and R2 swapped by
    # over a volt.
    variable emitter_band_v 1e-3

    # PHYSICAL CONSTANTS
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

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

    # Within a fraction of the reference
    proc within {value reference fraction} {
        expr {abs($value / $reference - 1.0) <= $fraction}
    }

    proc thermal_voltage {temp_c} {
        variable boltzmann
        variable charge
        expr {$boltzmann * ($temp_c + 273.15) / $charge}
    }

    proc corner {name} {
        dilvec::kit::corner [dilvec::kit::limits [dilvec::size::limits_path $::root]] $name
    }

    # A project root under build/tests/reference with the design and limits
    # files and its own sizing, made once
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
        variable scratch
        set models [dilvec::kit::models [dilvec::kit::root]]
        set path [file join $scratch inputs header.spice]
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

    # Both committed schematic netlists in one file, as signoff hands them over
    proc cells {} {
        variable scratch
        set path [file join $scratch inputs cells.spice]
        file mkdir [file dirname $path]
        dilvec::write_text $path [slurp [file join $::root netlist current_reference.spice]][slurp [file join $::root netlist base_bias.spice]]
        return $path
    }

    # The bench run once at tt on the committed schematic netlists, as name
    # value pairs
    proc simulated {} {
        variable scratch
        variable simulated
        if {[info exists simulated]} {
            return $simulated
        }
        set folder [project]
        set text [printed {
            dilvec::reference::run $folder reference --corner tt --out [file join $scratch bench tt] \
                --header [header] --netlist [cells]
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

    # Sizing keys made up for summary
    variable made_up {
        ref.current.tt_ua 60.0 ref.current.slow_hot_ua 66.0 ref.hand.tt_ua 57.0 ref.hand.slow_hot_ua 62.0
        bias.v.tt_v 1.4235 bias.v.slow_hot_v 1.4047
    }

    proc good_values {} {
        variable cases
        set path [file join $cases reference_values_good.txt]
        dilvec::reference::values [slurp $path] $path
    }

    # PTAT CORE

    test reference-1.1 {the hand value at 27 C, N = 8 and 1 kohm is k T/q ln 8 / R} -body {
        variable relative
        set hand [expr {[thermal_voltage 27.0] * log(8.0) / 1000.0}]
        list [near [dilvec::reference::hand 27 8 1000.0] $hand [expr {$relative * $hand}]] \
            [format %.2f [expr {$hand * 1e6}]]
    } -result {1 53.78}

    test reference-1.2 {at tt the sized core lies above VT ln(8)/R within 10 %, and not near twice or half of it} -body {
        variable model_band
        set sizing [dilvec::size::load [project]]
        set geometry [dict create ratio [dict get $sizing ref.ratio] r_w_um [dict get $sizing ref.r.w_um] \
            r_l_um [dict get $sizing ref.r.l_um]]
        set tt [corner tt]
        set models [dilvec::size::models [dilvec::kit::root] $tt]
        set current [dict get [dilvec::reference::current $models $geometry $tt] current]
        set ohm [dict get [dilvec::output::rppd [dict get $models rppd] [dict get $geometry r_w_um] \
            [dict get $geometry r_l_um] 27.0] ohm]
        set hand [expr {[thermal_voltage 27.0] * log([dict get $geometry ratio]) / $ohm}]
        list [within $current $hand $model_band] [expr {$current > $hand}] \
            [within $current [expr {2.0 * $hand}] $model_band] [within $current [expr {0.5 * $hand}] $model_band]
    } -result {1 1 0 0}

    # CORNERS OF THE RPPD

    test reference-2.1 {res bcs and wcs read alike in either order, and bcs gives the lower rppd} -body {
        set kit [dilvec::kit::root]
        set forward [list [dilvec::output::rppd_model $kit bcs] [dilvec::output::rppd_model $kit wcs]]
        set backward [list [dilvec::output::rppd_model $kit wcs] [dilvec::output::rppd_model $kit bcs]]
        lassign $forward bcs wcs
        set low [dict get [dilvec::output::rppd $bcs 2.0 6.64] ohm]
        set high [dict get [dilvec::output::rppd $wcs 2.0 6.64] ohm]
        list [expr {$bcs eq [lindex $backward 1]}] [expr {$wcs eq [lindex $backward 0]}] \
            [dict get $bcs corner rsh_rppd] [dict get $wcs corner rsh_rppd] \
            [expr {$low < $high}] [expr {$high < $low}]
    } -result {1 1 234.0 286.0 1 0}

    test reference-2.2 {at one temperature the PTAT current is higher at bcs than at wcs, in either order} -body {
        set kit [dilvec::kit::root]
        set geometry {ratio 8 r_w_um 2.0 r_l_um 6.64}
        set result {}
        foreach order {{bcs wcs} {wcs bcs}} {
            set currents [dict create]
            foreach name $order {
                set corner [dict create name $name res $name cap $name hbt $name temp 27]
                dict set currents $name [dict get [dilvec::reference::current \
                    [dilvec::size::models $kit $corner] $geometry $corner] current]
            }
            lappend result [expr {[dict get $currents bcs] > [dict get $currents wcs]}] \
                [expr {[dict get $currents wcs] > [dict get $currents bcs]}]
        }
        set result
    } -result {1 0 1 0}

    # KIT AND CORNER NAMES

    test reference-3.1 {a res corner that the kit does not have fails and names it} -body {
        failure {dilvec::output::rppd_model [dilvec::kit::root] nokit}
    } -match glob -result {DILVEC {*cornerRES.lib: no complete section res_nokit}}

    test reference-3.2 {dilvec bench reference refuses a design for another kit} -body {
        variable scratch
        set folder [file join $scratch nokit]
        file delete -force $folder
        file mkdir [file join $folder design] [file join $folder signoff]
        set text [regsub -line {^target kit .*$} [slurp [dilvec::design::default_path $::root]] {target kit nokit}]
        dilvec::write_text [dilvec::design::default_path $folder] $text
        file copy [dilvec::size::limits_path $::root] [file join $folder signoff]
        failure {dilvec::bench::command $folder reference --corner tt --out [file join $folder build bench] \
            --header [header] --netlist [cells]}
    } -result {DILVEC {kit 'nokit' is not supported, dilvec sizes for ihp-sg13g2 only}}

    # VALUES OF A RUN

    test reference-4.1 {a values file is read to its names and numbers} -body {
        set values [good_values]
        list [dict keys $values] [dict get $values iref_i] [dict get $values bias]
    } -result {{iref_i iref_q iref_b supply bias emitter sweep_high sweep_low bias_high bias_low startup_op startup_slow startup_fast} 6.1E-05 1.4335}

    test reference-4.2 {a garbled line, a value that is no number and an empty value fail with the file and line} -body {
        variable cases
        set result {}
        foreach name {garbled not_number empty} {
            set path [file join $cases reference_values_$name.txt]
            lappend result [failure {dilvec::reference::values [slurp $path] $path}]
        }
        set result
    } -match glob -result {{DILVEC {*reference_values_garbled.txt line 3: cannot read 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'}} {DILVEC {*reference_values_not_number.txt line 4: cannot read 'supply = nan'}} {DILVEC {*reference_values_empty.txt line 2: cannot read 'startup_slow = '}}}

    test reference-4.3 {a name printed twice fails with the file and line} -body {
        variable cases
        set path [file join $cases reference_values_twice.txt]
        failure {dilvec::reference::values [slurp $path] $path}
    } -match glob -result {DILVEC {*reference_values_twice.txt line 4: iref_i is printed twice}}

    # FIGURES

    test reference-5.1 {the figures at tt are the hand values of the printed values} -body {
        variable made_up
        variable relative
        set summary [dilvec::reference::summary [good_values] $made_up {name tt} values.txt]
        set hand [dict create iref_i_ua 61.0 iref_q_ua 60.5 iref_b_ua 62.0 current_ratio [expr {61.0 / 60.0}] \
            hand_ratio [expr {61.0 / 57.0}] supply_ua 560.0 supply_change_pct [expr {100.0 * 0.6 / 61.0}] \
            bias_v 1.4335 bias_gap_mv 10.0 bias_change_mv 5.0 emitter_v 0.552 \
            startup_slow_ratio [expr {60.939 / 61.0}] startup_fast_ratio [expr {61.122 / 61.0}]]
        set wrong {}
        dict for {key value} $hand {
            if {![near [dict get $summary $key] $value [expr {$relative * abs($value)}]]} {
                lappend wrong $key
            }
        }
        list [lsort [dict keys $summary]] [lsort $dilvec::reference::figures] $wrong
    } -result {{bias_change_mv bias_gap_mv bias_v current_ratio emitter_v hand_ratio iref_b_ua iref_i_ua iref_q_ua startup_fast_ratio startup_slow_ratio supply_change_pct supply_ua} {bias_change_mv bias_gap_mv bias_v current_ratio emitter_v hand_ratio iref_b_ua iref_i_ua iref_q_ua startup_fast_ratio startup_slow_ratio supply_change_pct supply_ua} {}}

    test reference-5.2 {at slow_hot the current and the hand value are those of slow_hot} -body {
        variable made_up
        variable relative
        set summary [dilvec::reference::summary [good_values] $made_up {name slow_hot} values.txt]
        set hand 62.0
        list [near [dict get $summary current_ratio] [expr {61.0 / 66.0}] $relative] \
            [near [dict get $summary hand_ratio] [expr {61.0 / $hand}] $relative] \
            [near [dict get $summary bias_gap_mv] 28.8 [expr {$relative * 28.8}]]
    } -result {1 1 1}

    test reference-5.3 {the bias gap is a magnitude, with the bias above or below the sizing's} -body {
        variable made_up
        variable relative
        set result {}
        foreach bias {1.4335 1.4135} {
            set values [dict replace [good_values] bias $bias]
            set gap [dict get [dilvec::reference::summary $values $made_up {name tt} values.txt] bias_gap_mv]
            lappend result [near $gap 10.0 [expr {$relative * 10.0}]]
        }
        set result
    } -result {1 1}

    test reference-5.4 {a missing value fails} -body {
        variable made_up
        failure {dilvec::reference::summary [dict remove [good_values] startup_fast] $made_up {name tt} values.txt}
    } -result {DILVEC {values.txt has no startup_fast}}

    test reference-5.5 {a zero or negative current at either operating point fails} -body {
        variable made_up
        set result {}
        foreach key {iref_i startup_op} {
            foreach value {0.0 -6.1e-05} {
                lappend result [failure {dilvec::reference::summary [dict replace [good_values] $key $value] \
                    $made_up {name tt} values.txt}]
            }
        }
        set result
    } -result {{DILVEC {the reference gives 0 A at its operating point at corner tt}} {DILVEC {the reference gives -6.1e-05 A at its operating point at corner tt}} {DILVEC {the reference gives 0 A at its operating point without self-heating at corner tt}} {DILVEC {the reference gives -6.1e-05 A at its operating point without self-heating at corner tt}}}

    # CELLS WITHOUT SELF-HEATING

    test reference-6.1 {selft=0 goes on every npn13G2 instance in any case, and on nothing else} -body {
        variable cases
        set path [file join $cases reference_cells.spice]
        set text [slurp $path]
        set cooled [dilvec::reference::without_heating $text $path]
        lmap old [split $text \n] new [split $cooled \n] {expr {$old eq $new ? [continue] : $new}}
    } -result {{XQ1 A A VSS VSS npn13G2 selft=0 Nx=1} {XQ2 B A E VSS npn13g2 selft=0 nx=1} {xq3 C A VSS VSS NPN13G2 selft=0}}

    test reference-6.2 {cells without npn13G2, or with an npn13G2 that sets selft, fail} -body {
        variable cases
        set result {}
        foreach name {no_npn selft} {
            set path [file join $cases reference_cells_$name.spice]
            lappend result [failure {dilvec::reference::without_heating [slurp $path] $path}]
        }
        set result
    } -match glob -result {{DILVEC {*reference_cells_no_npn.spice holds no npn13G2 instance}} {DILVEC {*reference_cells_selft.spice: 'XQ2 B A VSS VSS npn13G2 Nx=1 selft=1' sets selft already}}}

    # PORTS AND INSTANCES

    test reference-7.1 {the ports of a cell found once, in their order and in any case of its name} -body {
        set path [file join $::root netlist current_reference.spice]
        list [dilvec::reference::ports $path current_reference] [dilvec::reference::ports $path CURRENT_REFERENCE]
    } -result {{IREF_I IREF_Q IREF_B VCC VSS} {IREF_I IREF_Q IREF_B VCC VSS}}

    test reference-7.2 {a cell missing from the netlist or found twice fails} -body {
        variable scratch
        file mkdir $scratch
        set path [file join $::root netlist current_reference.spice]
        set twice [file join $scratch reference_twice.spice]
        dilvec::write_text $twice [slurp $path][slurp $path]
        list [failure {dilvec::reference::ports $path base_bias}] [failure {dilvec::reference::ports $twice current_reference}]
    } -match glob -result {{DILVEC {*current_reference.spice holds .subckt base_bias 0 times, not once}} {DILVEC {*reference_twice.spice holds .subckt current_reference 2 times, not once}}}

    test reference-7.3 {an instance takes its nets in the order of the ports, whatever their case} -body {
        list [dilvec::reference::Instance Xbias base_bias {IREF_B BIAS VCC VSS} {VSS 0 VCC vcc IREF_B sink BIAS bias}] \
            [dilvec::reference::Instance Xbias base_bias {iref_b bias vcc vss} {IREF_B sink BIAS bias VCC vcc VSS 0}]
    } -result {{Xbias sink bias vcc 0 base_bias} {Xbias sink bias vcc 0 base_bias}}

    test reference-7.4 {a port without a net and a net without a port fail} -body {
        list [failure {dilvec::reference::Instance Xbias base_bias {IREF_B BIAS VCC VSS} {IREF_B sink BIAS bias VCC vcc}}] \
            [failure {dilvec::reference::Instance Xbias base_bias {IREF_B BIAS VCC VSS} {IREF_B sink BIAS bias VCC vcc VSS 0 TRIM trim}}]
    } -result {{DILVEC {the bench has no net for port VSS of base_bias}} {DILVEC {base_bias has ports IREF_B BIAS VCC VSS, the bench drives IREF_B BIAS VCC VSS TRIM}}}

    # BISECTION

    test reference-8.1 {1e-4/x - 1 falls through zero at 1e-4} -body {
        variable relative
        set zero [dilvec::reference::Falling {apply {{x} {expr {1e-4 / $x - 1.0}}}} 1e-8 1.0 "root"]
        near $zero 1e-4 [expr {$relative * 1e-4}]
    } -result 1

    test reference-8.2 {a bracket without a fall through zero fails} -body {
        list [failure {dilvec::reference::Falling {apply {{x} {expr {$x - 1e-4}}}} 1e-8 1.0 "root of x"}] \
            [failure {dilvec::reference::Falling {apply {{x} {expr {1e-4 / $x - 1.0}}}} 1e-3 1.0 "root of 1e-4/x"}]
    } -result {{DILVEC {no root of x between 1e-08 and 1}} {DILVEC {no root of 1e-4/x between 0.001 and 1}}}

    # BASE BIAS

    test reference-9.1 {at tt BIAS is (1 + R1/R2) VBE plus the feed across RB, and the emitter one pair VBE below} -body {
        variable relative
        variable volts
        variable emitter_band_v
        set sizing [dilvec::size::load [project]]
        set design [dilvec::design::load [dilvec::design::default_path [project]]]
        set geometry [dict create units [dict get $sizing bias.feed_units] \
            rb_w_um [dict get $sizing bias.rb.w_um] rb_l_um [dict get $sizing bias.rb.l_um] \
            divider_w_um [dict get $sizing bias.r1.w_um] r1_l_um [dict get $sizing bias.r1.l_um] \
            r2_l_um [dict get $sizing bias.r2.l_um]]
        set tt [corner tt]
        set reference [expr {[dict get $sizing ref.current.tt_ua] * 1e-6}]
        set point [dilvec::reference::bias_point [dilvec::size::models [dilvec::kit::root] $tt] $geometry $tt \
            $reference [expr {[dict get $sizing dac.full_scale.tt_ma] * 1e-3}] [dict get $sizing vga.nx]]
        dict with point {}
        set feed_hand [expr {[dict get $sizing bias.feed_units] * $reference}]
        list [near $feed $feed_hand [expr {$relative * $feed_hand}]] \
            [near $bias [expr {(1.0 + $r1 / $r2) * $vbe + $feed * $rb}] $volts] \
            [near $emitter [expr {$bias - $pair_vbe}] $volts] \
            [near $emitter [dict get $design emitter_v] $emitter_band_v] [dict get $design emitter_v]
    } -result {1 1 1 1 0.55}

    # The bracket of k is a namespace variable, so a sizing that narrows it
    # would narrow it for every later sizing in the same interpreter.
    test reference-9.2 {sizing leaves the bracket of R1/R2 as it was} -setup {
        set saved $dilvec::reference::k_high
        set dilvec::reference::k_high 1.5
    } -body {
        set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        set kit [dilvec::kit::root]
        dilvec::reference::size $design $kit [dilvec::kit::rules $kit] $limits [corner tt] 2
        set dilvec::reference::k_high
    } -cleanup {
        set dilvec::reference::k_high $saved
    } -result 1.5

    # BENCH AT TT ON THE SCHEMATIC

    test reference-10.1 {at tt every figure is printed once, as a number} -body {
        set run [simulated]
        list [expr {[lsort [dict keys $run]] eq [lsort $dilvec::reference::figures]}] \
            [expr {[llength $run] == 2 * [llength $dilvec::reference::figures]}] \
            [lsort -unique [lmap {name value} $run {dilvec::is_number $value}]]
    } -result {1 1 1}

    # The core lies within 5 % of dilvec's current, where a factor of 2 gives
    # 0.5 or 2. The emitter may lie 0.1 V from 0.55 V. Twice the feed or RB
    # adds the whole drop across RB of about 180 mV, R1 and R2 swapped lift
    # BIAS by over a volt, and a dead bias leaves the emitter near ground. A
    # half feed is left to current_ratio. A core that fails to start ends
    # near 0 and a start-up into twice the current near 2.
    test reference-10.2 {at tt the current, the emitter and both start-ups are near dilvec's values} -body {
        set run [simulated]
        set current [dict get $run current_ratio]
        set emitter [dict get $run emitter_v]
        set slow [dict get $run startup_slow_ratio]
        set fast [dict get $run startup_fast_ratio]
        list [expr {$current >= 0.95 && $current <= 1.05}] [expr {$emitter >= 0.45 && $emitter <= 0.65}] \
            [expr {$slow >= 0.99 && $slow <= 1.01}] [expr {$fast >= 0.99 && $fast <= 1.01}]
    } -result {1 1 1 1}

    test reference-10.3 {the start-up deck runs the cells with selft=0 on each of their 11 npn13G2} -body {
        variable scratch
        simulated
        set text [slurp [file join $scratch bench tt startup_cells.spice]]
        list [regexp -all -nocase -line {^x.*\snpn13g2\s} $text] [regexp -all -line {^X.* npn13G2 selft=0 Nx=1$} $text]
    } -result {11 11}
}
namespace delete ::reference_test
