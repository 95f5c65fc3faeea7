namespace eval ::stress_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests stress]

    # TOLERANCES
    # The figures are differences and maxima of printed voltages, and the hand
    # value is three terms of plain arithmetic, so all of them are exact to
    # rounding. A swapped terminal or a lost factor moves them by volts or by
    # the whole load drop, many orders outside these.
    variable volts 1e-9

    # The bench at tt on the schematic. A gate at VDDL over a grounded body
    # sets the largest LV voltage. The emitter sits within 50 mV of dilvec's
    # estimate, and the largest VCE is the on pair's at about 1.25 V.
    variable logic_v 1.2
    variable hand_band_v 0.05

    variable figures {
        lv_max_v vce_max_v vce_hand_v vce_bench_v vce_hand_gap_v lv_devices npn_devices seconds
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

    proc read_case {name} {
        variable cases
        set path [file join $cases $name]
        dilvec::stress::devices [slurp $path] $path phase_shifter
    }

    # The two devices of a made-up cell, one sg13_lv_nmos and one npn13G2
    proc small_cell {} {
        return {lv {XM {d g s 0}} hbt {XQ {c b e 0}}}
    }

    # A values file of every point for the given nodes, each at the volts
    # that voltage gives it, with the index node and the samples of a sweep
    # of steps steps from one point to the next
    proc values_text {nodes voltage {steps 4}} {
        set lines {}
        set place 0
        foreach point [dilvec::stress::points] {
            set tag [lindex $point 0]
            set sample [expr {$place * $steps}]
            lappend lines "@@ $tag" [format "v(index)\[%d\] = %.6e" $sample $place]
            foreach node $nodes {
                lappend lines [format "v(%s)\[%d\] = %.6e" $node $sample [{*}$voltage $tag $node]]
            }
            incr place
        }
        return [join $lines \n]\n
    }

    proc flat_voltage {tag node} {
        return 0.5
    }

    # A project root under build/tests/stress with the design and limits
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

    # The schematic netlist of the top cell, committed or else built
    proc top_netlist {} {
        foreach folder {netlist build/netlist} {
            set path [file join $::root $folder phase_shifter.spice]
            if {[file exists $path]} {
                return $path
            }
        }
        return ""
    }

    # The committed schematics of every cell with the top in one file, as
    # signoff hands the schematic to a bench
    proc cells {} {
        variable scratch
        set path [file join $scratch inputs cells.spice]
        file mkdir [file dirname $path]
        set text ""
        foreach cell {vga polyphase tail_dac current_reference base_bias} {
            append text [slurp [file join $::root netlist $cell.spice]]
        }
        dilvec::write_text $path $text[slurp [top_netlist]]
        return $path
    }

    # The bench run once at tt on the schematic, as its output
    proc simulated {} {
        variable scratch
        variable simulated
        if {[info exists simulated]} {
            return $simulated
        }
        set folder [project]
        set simulated [printed {
            dilvec::stress::run $folder stress --corner tt --out [file join $scratch bench tt] \
                --header [header] --netlist [cells]
        }]
        return $simulated
    }

    proc figures {text} {
        set found {}
        foreach line [split [string trim $text] \n] {
            if {[string index $line 0] eq "#"} continue
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                error "cannot read '$line'"
            }
            lappend found $name $value
        }
        return $found
    }

    testConstraint topNetlist [expr {[top_netlist] ne ""}]

    # POINTS

    test stress-1.1 {the 36 points are every combination of codes 0, 32 and 63 in both signs on each DAC, once} -body {
        set tags [lmap point [dilvec::stress::points] {lindex $point 0}]
        set every {}
        foreach i_sign {s x} {
            foreach i_code {00 32 63} {
                foreach q_sign {s x} {
                    foreach q_code {00 32 63} {
                        lappend every i$i_code${i_sign}_q$q_code$q_sign
                    }
                }
            }
        }
        list [llength $tags] [expr {[lsort $tags] eq [lsort $every]}] [lindex $tags 0]
    } -result {36 1 i63s_q63s}

    test stress-1.2 {each step of the sweep changes one DAC, and a sign changes only where the DAC carries current} -body {
        set points [dilvec::stress::points]
        set bad {}
        foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
            lassign $before tag i_code i_crossed q_code q_crossed
            lassign $after next i_next i_crossed_next q_next q_crossed_next
            set i_moved [expr {$i_code != $i_next || $i_crossed != $i_crossed_next}]
            set q_moved [expr {$q_code != $q_next || $q_crossed != $q_crossed_next}]
            if {$i_moved + $q_moved != 1} {
                lappend bad $tag-$next
            }
            if {($i_crossed != $i_crossed_next && $i_code == 0) || ($q_crossed != $q_crossed_next && $q_code == 0)} {
                lappend bad $tag-$next
            }
        }
        set bad
    } -result {}

    test stress-1.3 {the fields of a point follow its tag} -body {
        set point [lsearch -inline -index 0 [dilvec::stress::points] i32x_q00s]
        list $point [dilvec::stress::described i32x_q00s]
    } -result {{i32x_q00s 32 1 0 0} {I code 32 crossed, Q code 0 straight}}

    test stress-1.4 {the level of a bit follows its code at every point, and the sign follows crossed} -body {
        set points [dilvec::stress::points]
        set bit5 [dilvec::stress::Levels $points i 5 1.2]
        set sign [dilvec::stress::Levels $points q s 1.2]
        set wrong {}
        foreach point $points {- value} $bit5 {- level} $sign {
            lassign $point tag i_code i_crossed q_code q_crossed
            if {$level != ($q_crossed ? 1.2 : 0) || $value != ($i_code >= 32 ? 1.2 : 0)} {
                lappend wrong $tag
            }
        }
        list [llength $bit5] [lrange $bit5 0 3] $wrong
    } -result {72 {0 1.2 1 1.2} {}}

    # NETLIST READER

    test stress-2.1 {a flat extraction is read to its ports, its sg13_lv devices and its npn13G2 in lower case} -body {
        set cell [read_case stress_flat.spice]
        list [llength [dict get $cell ports]] [dict get $cell lv] [dict get $cell hbt]
    } -result {23 {X0 {xdut.tail_is__label7xt39 xdut.sb__a_451_7530t33 xdut.com__label17xt72 xdut.vss__label18xt469} X1 {xdut.sb__a_451_7530t1 s_i vddl vddl}} {XVGA_XQIS1 {loadp xdut.ip__label3xt1 xdut.tail_is 0} XVGA_XQIX2 {loadp xdut.in xdut.tail_ix 0} XREF_XQ1 {xdut.vb xdut.vb 0 0}}}

    test stress-2.2 {a schematic netlist is entered through every cell, with devices named by their path} -body {
        set cell [read_case stress_hierarchical.spice]
        list [lsort -stride 2 [dict get $cell lv]] [lsort -stride 2 [dict get $cell hbt]]
    } -result {{XDACI.XMB {xdut.xdaci.com d_i0 xdut.xdaci.n0 0} XDACI.XMIP {xdut.xdaci.sb s_i vddl vddl} XDACI.XSW.XM1 {xdut.tail_is s_i xdut.xdaci.com 0} XDACQ.XMB {xdut.xdacq.com d_q0 xdut.xdacq.n0 0} XDACQ.XMIP {xdut.xdacq.sb s_q vddl vddl} XDACQ.XSW.XM1 {xdut.tail_qs s_q xdut.xdacq.com 0}} {XVGA.XP1.XQ1 {loadp xdut.ip xdut.tail_is 0} XVGA.XP2.XQ1 {loadn xdut.in xdut.tail_is 0}}}

    test stress-2.3 {a netlist without sg13_lv devices or without npn13G2 fails} -body {
        list [failure {read_case stress_no_lv.spice}] [failure {read_case stress_no_npn.spice}]
    } -match glob -result {{DILVEC {*stress_no_lv.spice: .subckt phase_shifter holds no sg13_lv device}} {DILVEC {*stress_no_npn.spice: .subckt phase_shifter holds no npn13G2}}}

    test stress-2.4 {an instance of a cell that the file does not hold fails, and so does a line that is no X, R or C} -body {
        variable cases
        variable scratch
        file mkdir $scratch
        set mos [file join $scratch stress_mos.spice]
        dilvec::write_text $mos [string map {"XQ1 LOADP" "M1 LOADP"} [slurp [file join $cases stress_unknown.spice]]]
        list [failure {read_case stress_unknown.spice}] [failure {dilvec::stress::devices [slurp $mos] $mos phase_shifter}]
    } -match glob -result {{DILVEC {*stress_unknown.spice: 'XDACI D_I0 S_I TAIL_IS VDDL VSS tail_dac' in .subckt phase_shifter is no kit device or cell that the bench knows}} {DILVEC {*stress_mos.spice: cannot read 'M1 LOADP IP TAIL_IS VSS npn13g2 nx=2' in .subckt phase_shifter, where the bench expects only X, R and C lines}}}

    test stress-2.5 {a device line with three nodes, a missing top cell and a cell holding itself fail} -body {
        set short "* short\n.subckt phase_shifter A VSS\nX0 A B VSS sg13_lv_nmos w=1u l=1u\n.ends\n"
        set missing "* other\n.subckt other A\nX0 A A A A sg13_lv_nmos\n.ends\n"
        set loop "* loop\n.subckt phase_shifter A\nX1 A ring\n.ends\n.subckt ring A\nX2 A ring\n.ends\n"
        list [failure {dilvec::stress::devices $short short.spice phase_shifter}] \
            [failure {dilvec::stress::devices $missing other.spice phase_shifter}] \
            [failure {dilvec::stress::devices $loop loop.spice phase_shifter}]
    } -result {{DILVEC {short.spice: cannot read the device line 'X0 A B VSS sg13_lv_nmos w=1u l=1u' in .subckt phase_shifter, which needs four nodes}} {DILVEC {other.spice holds no .subckt phase_shifter}} {DILVEC {loop.spice: .subckt ring holds itself}}}

    test stress-2.6 {the hand device is the npn13G2 from LOADP on IP, in the extraction and in the schematic} -body {
        list [lindex [dilvec::stress::hand_device [read_case stress_flat.spice]] 0] \
            [lindex [dilvec::stress::hand_device [read_case stress_hierarchical.spice]] 0] \
            [failure {dilvec::stress::hand_device [small_cell]}]
    } -result {XVGA_XQIS1 XVGA.XP1.XQ1 {DILVEC {the netlist holds 0 npn13G2 with the collector on LOADP and the base on IP, not one}}}

    test stress-2.7 {a node is named by its net without the bench's instance and the extraction's suffix} -body {
        lmap node {loadp xdut.ip__label3xt1 xdut.xvga.n1 0} {dilvec::stress::net $node}
    } -result {loadp ip xvga.n1 0}

    # LARGEST VOLTAGES

    test stress-3.1 {the larger of two LV spreads is kept with its point and terminals in either order} -body {
        set high {d 1.5001 g 0.3 s 0.1 c 1.7 b 1.4 e 0.55}
        set low {d 1.4999 g 0.3 s 0.2 c 1.7 b 1.4 e 0.55}
        set first [dilvec::stress::worst [dict create p1 $high p2 $low] [small_cell]]
        set last [dilvec::stress::worst [dict create p2 $low p1 $high] [small_cell]]
        list [dict get $first lv] [dict get $last lv]
    } -result {{1.5001 XM p1 {drain body}} {1.5001 XM p1 {drain body}}}

    test stress-3.2 {the larger of two VCE is kept with its point in either order} -body {
        set high {d 0.5 g 1.2 s 0.0 c 1.89 b 1.4 e 0.2899}
        set low {d 0.5 g 1.2 s 0.0 c 1.89 b 1.4 e 0.2901}
        set first [dilvec::stress::worst [dict create p1 $high p2 $low] [small_cell]]
        set last [dilvec::stress::worst [dict create p2 $low p1 $high] [small_cell]]
        list [format %.4f [lindex [dict get $first hbt] 0]] [lrange [dict get $first hbt] 1 end] \
            [format %.4f [lindex [dict get $last hbt] 0]] [lrange [dict get $last hbt] 1 end]
    } -result {1.6001 {XQ p1 {collector emitter}} 1.6001 {XQ p1 {collector emitter}}}

    test stress-3.3 {of two devices the one with the larger spread is kept, and a body on ground counts} -body {
        set cell {lv {XA {a b c 0} XB {e f g h}} hbt {XQ {c b e 0}}}
        set values {a 0.9 b 0.4 c 0.5 e 1.3 f 0.0 g 1.2 h 1.2}
        lrange [dict get [dilvec::stress::worst [dict create p1 $values] $cell] lv] 0 1
    } -result {1.3 XB}

    # VALUES

    test stress-4.1 {a values file is read to the node voltages of each point} -body {
        set text [values_text {loadp xdut.tail_is} [namespace code flat_voltage]]
        set segments [dilvec::stress::values $text values.txt]
        list [dict size $segments] [dict get $segments i63s_q00s] [dict get $segments i63x_q63s index]
    } -result {36 {index 1.000000e+00 loadp 5.000000e-01 xdut.tail_is 5.000000e-01} 3.500000e+01}

    test stress-4.2 {a garbled number, an unparsed line, a second sample in one point and a point printed twice fail} -body {
        variable cases
        set result {}
        foreach name {garbled unparsed sample twice} {
            set path [file join $cases stress_values_$name.txt]
            lappend result [failure {dilvec::stress::values [slurp $path] $path}]
        }
        set result
    } -match glob -result {{DILVEC {*stress_values_garbled.txt line 4: v(xdut.tail_is) = 'nan' at i63s_q63s is no number}} {DILVEC {*stress_values_unparsed.txt line 4: cannot read 'Warning: upper limit 140 should be 139'}} {DILVEC {*stress_values_sample.txt line 3: sample 5 of v(loadp) at i63s_q63s, where the lines before give sample 0}} {DILVEC {*stress_values_twice.txt line 7: the point i63s_q63s is printed twice}}}

    test stress-4.3 {every point with every node passes the check} -body {
        set text [values_text {loadp xdut.tail_is} [namespace code flat_voltage]]
        dilvec::stress::check [dilvec::stress::values $text values.txt] {loadp xdut.tail_is}
    } -result {}

    test stress-4.4 {a missing point, a missing node, a point of no sweep and a sweep that stopped early fail} -body {
        set segments [dilvec::stress::values [values_text {loadp} [namespace code flat_voltage]] values.txt]
        set stopped $segments
        dict set stopped i63x_q63s index 34.0
        list [failure {dilvec::stress::check [dict remove $segments i32x_q00s] {loadp}}] \
            [failure {dilvec::stress::check $segments {loadp xdut.com}}] \
            [failure {dilvec::stress::check [dict set segments i99s_q00s {index 36 loadp 0.5}] {loadp}}] \
            [failure {dilvec::stress::check $stopped {loadp}}]
    } -result {{DILVEC {the run printed no point i32x_q00s (I code 32 crossed, Q code 0 straight)}} {DILVEC {the run printed no v(xdut.com) at i63s_q63s}} {DILVEC {the run printed the point i99s_q00s, which the bench does not step}} {DILVEC {the index node is 34 at i63x_q63s, not 35}}}

    # HAND VALUE

    test stress-5.1 {the hand VCE is VCC less half the full scale in RS parallel to RL, less the emitter} -body {
        variable volts
        set sizing {dac.full_scale.tt_ma 4.0 vga.lshunt.rs_ohm 2.0 vga.rload.ohm 198.0 bias.emitter.tt_v 0.55}
        set hand [dilvec::stress::hand $sizing {name tt vdd 1.8}]
        # 2 ohm parallel to 198 ohm is 1.98 ohm, and 2 mA across it drops 3.96 mV
        list [near [dict get $hand ohm] 1.98 $volts] [near [dict get $hand drop] 3.96e-3 $volts] \
            [near [dict get $hand vce] [expr {1.8 - 3.96e-3 - 0.55}] $volts] [format %.5f [dict get $hand vce]]
    } -result {1 1 1 1.24604}

    test stress-5.2 {the hand VCE takes the full scale and the emitter of its own corner, and a missing key fails} -body {
        set sizing {dac.full_scale.tt_ma 4.0 dac.full_scale.fast_cold_ma 3.0 vga.lshunt.rs_ohm 2.0 vga.rload.ohm 198.0
            bias.emitter.tt_v 0.55 bias.emitter.fast_cold_v 0.6}
        set hand [dilvec::stress::hand $sizing {name fast_cold vdd 1.89}]
        list [format %.5f [dict get $hand vce]] [failure {dilvec::stress::hand [dict remove $sizing bias.emitter.tt_v] {name tt vdd 1.8}}]
    } -result {1.28703 {DILVEC {the sizing has no bias.emitter.tt_v}}}

    # BENCH DECK

    test stress-6.1 {the deck ties each port to its net in the netlist's order and steps the inputs through the sweep} -body {
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        set sizing {vga.lshunt.ph 85.42 vga.lshunt.rs_ohm 2.147 vga.lshunt.cp_ff 13.18}
        set ports [linsert [lrange [dict keys $dilvec::top::ports] 1 end] end RFP]
        set deck [dilvec::stress::deck $design $sizing {name tt} /h.spice /n.spice $ports {loadp xdut.tail_is} 1.2]
        set lines [split $deck \n]
        list [lsearch -inline -glob $lines Xdut*] [lsearch -inline -glob $lines "dc *"] \
            [llength [lsearch -all -glob $lines "B* I = pwl(v(index), *"]] \
            [lsearch -inline -glob $lines "print*\\\[140\\\]*"] \
            [llength [lsearch -all -glob $lines "echo*"]]
    } -result {{Xdut rfn outp outn loadp loadn d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 s_i d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 s_q vcc vddl 0 rfp phase_shifter} {dc vindex 0 35 0.25} 14 {print v(index)[140] v(loadp)[140] v(xdut.tail_is)[140] >> stress_values.txt} 36}

    test stress-6.2 {a top cell without one of its ports fails} -body {
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        set sizing {vga.lshunt.ph 85.42 vga.lshunt.rs_ohm 2.147 vga.lshunt.cp_ff 13.18}
        set ports [lrange [dict keys $dilvec::top::ports] 0 end-1]
        failure {dilvec::stress::deck $design $sizing {name tt} /h.spice /n.spice $ports {loadp} 1.2}
    } -match glob -result {DILVEC {phase_shifter has the ports 'RFP RFN * VCC VDDL', not 'RFP RFN * VCC VDDL VSS'}}

    # COMMAND

    test stress-7.1 {dilvec bench stress is known, and a missing netlist fails} -body {
        variable scratch
        failure {dilvec::bench::command $::root stress --corner tt --out [file join $scratch nothing] \
            --header [header] --netlist [file join $scratch missing phase_shifter.spice]}
    } -match glob -result {DILVEC {*missing/phase_shifter.spice: file not found}}

    test stress-7.2 {at tt on the schematic every figure is printed once, as a number, and the device and point of each maximum} -constraints topNetlist -body {
        variable figures
        set text [simulated]
        set found [figures $text]
        list [expr {[lsort [dict keys $found]] eq [lsort $figures]}] [expr {[llength $found] == 2 * [llength $figures]}] \
            [expr {[lsearch -all -inline -not -regexp [dict values $found] {^-?[0-9]+(\.[0-9]+)?$}] eq ""}] \
            [regexp -line {^# lv_max_v on \S+, \w+ to \w+, at i\d\d[sx]_q\d\d[sx] \(I code} $text] \
            [regexp -line {^# vce_max_v on XVGA\.XQ\w+ at i\d\d[sx]_q\d\d[sx] } $text]
    } -result {1 1 1 1 1}

    test stress-7.3 {at tt the largest LV voltage is the logic level, and the hand VCE holds within 50 mV below the largest VCE} -constraints topNetlist -body {
        variable logic_v
        variable hand_band_v
        set found [figures [simulated]]
        dict with found {}
        list [near $lv_max_v $logic_v 1e-3] [expr {abs($vce_hand_gap_v) <= $hand_band_v}] \
            [expr {$vce_bench_v <= $vce_max_v && $vce_max_v < 1.6}] [expr {$lv_devices == 36 && $npn_devices == 19}]
    } -result {1 1 1 1}

    test stress-7.4 {the table of the run holds each point once with its worst devices} -constraints topNetlist -body {
        variable scratch
        simulated
        set rows [lsearch -all -inline -not -glob [split [string trim [slurp [file join $scratch bench tt stress.txt]]] \n] #*]
        list [llength $rows] [lindex [lindex $rows 0] 0] [lindex [lindex $rows end] 0]
    } -result {36 i63s_q63s i63x_q63s}
}
namespace delete ::stress_test
