namespace eval ::bench_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests bench]

    variable gain_tags {c08 c16 c32 c48 c63}
    variable transconductance_tags {t32 t63}
    variable pair_tags {is63 ix63 qs63 qx63}
    variable ports {ip in qp qn tis tix tqs tqx loadp loadn outp outn}
    variable printed {
        emitter_ohm gm_hand_c32_ms gm_hand_c63_ms
        gm_c32_ms gm_ratio_c32 gm_c63_ms gm_ratio_c63
        gain_c08_db phase_c08_deg gain_c16_db phase_c16_deg gain_c32_db phase_c32_deg
        gain_c48_db phase_c48_deg gain_c63_db phase_c63_deg phase_spread_deg center_ghz band_ripple_db
        ratio_ix_db ratio_qs_db ratio_qx_db twin_i_deg twin_q_deg path_q_deg balance_db balance_deg
    }

    # Hand values of the kit: vbic_re of each section of cornerHBT.lib, and
    # re = 7.13 ohm (4/Nx) vbic_re (T/300.15 K)^-0.42 from sg13g2_hbt_mod.lib
    variable hand_corners {
        tt        {vbic_re 1.00 temp 27}
        slow_hot  {vbic_re 1.27 temp 85}
        fast_cold {vbic_re 0.73 temp -40}
    }

    # HELPERS

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc spill {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # project root under build/ with the design, the case's sizing and the stand-in cell
    proc project {name {sizing vga_bench_sizing.tcl}} {
        variable scratch
        variable cases
        variable root
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir [file join $folder build] [file join $folder design] [file join $folder netlist]
        file copy [file join $root design phase_shifter.tcl] [file join $folder design]
        file copy [file join $cases vga_bench_cell.spice] [file join $folder netlist vga.spice]
        if {$sizing ne ""} {
            file copy [file join $cases $sizing] [file join $folder build sizing.tcl]
        }
        return $folder
    }

    proc sizing {} {
        variable cases
        source [file join $cases vga_bench_sizing.tcl]
        return [array get sizing]
    }

    # the deck written once
    proc built {} {
        variable built
        if {![info exists built]} {
            set folder [project built]
            dilvec::bench::run $folder
            set built $folder
        }
        return $built
    }

    proc deck {} {
        slurp [file join [built] benches vga.sp]
    }

    proc failure {script} {
        set failed [catch {uplevel 1 $script} message options]
        return [list $failed [dict get $options -errorcode] $message]
    }

    # The deck as signoff runs it at a corner of the limits file: the corner's
    # sections of the kit libraries in place of the typical ones, and its temperature.
    proc simulate {corner} {
        variable root
        variable simulated
        if {[info exists simulated($corner)]} {
            return $simulated($corner)
        }
        set limits [dilvec::kit::limits [file join $root signoff phase_shifter.limits.toml]]
        set entry [dilvec::kit::corner $limits $corner]
        set folder [file join [built] benches]
        set text [string map [list \
            "cornerHBT.lib hbt_typ" "cornerHBT.lib hbt_[dict get $entry hbt]" \
            "cornerRES.lib res_typ" "cornerRES.lib res_[dict get $entry res]" \
            "cornerCAP.lib cap_typ" "cornerCAP.lib cap_[dict get $entry cap]" \
            ".param vdd=1.8" ".param vdd=[dict get $entry vdd]\n.temp [dict get $entry temp]"] [deck]]
        spill [file join $folder $corner.sp] $text
        file copy -force [file join [dilvec::kit::root] libs.tech ngspice .spiceinit] $folder

        set here [pwd]
        cd $folder
        set failed [catch {exec ngspice -b $corner.sp 2>@1} log]
        cd $here
        spill [file join $folder $corner.log] $log
        if {$failed || [regexp -line {^(Error|ERROR|Fatal).*$} $log line]} {
            error "ngspice failed on $corner.sp: [expr {[info exists line] ? $line : $log}]"
        }
        set values [dict create]
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict set values $name $value
        }
        set simulated($corner) $values
        return $values
    }

    # The deck at tt on a changed copy of the stand-in cell, with the values of each name
    proc variant {name changes} {
        variable cases
        set folder [project $name]
        set cell [string map $changes [slurp [file join $cases vga_bench_cell.spice]]]
        spill [file join $folder netlist vga.spice] $cell
        dilvec::bench::run $folder
        set log [dilvec::ngspice [file join $folder benches] vga "the $name variant"]
        set values [dict create]
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
            dict lappend values $name $value
        }
        return $values
    }

    proc hand_ms {corner tail} {
        variable hand_corners
        dict with hand_corners $corner {}
        set nx [dict get [sizing] vga.nx]
        set kelvin [expr {$temp + 273.15}]
        set re [expr {7.13 * 4.0 / $nx * $vbic_re * pow($kelvin / 300.15, -0.42)}]
        set gm [expr {$tail / 2.0 / (8.617333262e-5 * $kelvin)}]
        return [expr {1000.0 * $gm / (1.0 + $gm * $re)}]
    }

    proc near {value reference tolerance} {
        expr {abs($value - $reference) <= $tolerance * abs($reference)}
    }

    # WRITER

    test bench-1.1 {the deck begins with its title and names its generator} -body {
        lrange [split [deck] \n] 0 1
    } -result {{vga bench} {* generated by bin/dilvec benches from design/phase_shifter.tcl}}

    test bench-1.2 {one vga instance per fixture, on the fixture's nets in port order, VCC and ground} -body {
        variable gain_tags
        variable transconductance_tags
        variable pair_tags
        variable ports
        set wrong {}
        set found [regexp -all -inline -line {^X\S+ .* vga$} [deck]]
        foreach tag [concat $gain_tags $transconductance_tags $pair_tags] {
            set nets [lmap port $ports {string cat $port _ $tag}]
            set line "Xdut_$tag [join $nets] vcc 0 vga"
            if {$line ni $found} {
                lappend wrong $tag
            }
        }
        list [llength $found] $wrong
    } -result {11 {}}

    test bench-1.3 {VCC comes from vdd and the base bias from the sizing} -body {
        set deck [deck]
        list [regexp -line {^Vcc vcc 0 \{vdd\}$} $deck] [regexp -line {^Vbias bias 0 \{base_bias\}$} $deck] \
            [regexp -line {^\.param base_bias=1\.45$} $deck]
    } -result {1 1 1}

    test bench-1.4 {each fixture has the balun, its Q inputs at the bias and one tail on} -body {
        variable gain_tags
        variable transconductance_tags
        set deck [deck]
        set wrong {}
        foreach tag [concat $gain_tags $transconductance_tags] {
            set code [string range $tag 1 end]
            foreach line [list \
                    "Vsp_$tag sp_$tag bias dc 0 ac 0.5" "Vsn_$tag sn_$tag bias dc 0 ac 0.5 180" \
                    "Rsp_$tag sp_$tag ip_$tag 50" "Rsn_$tag sn_$tag in_$tag 50" \
                    "Rqp_$tag bias qp_$tag 50" "Rqn_$tag bias qn_$tag 50" \
                    "Iis_$tag tis_$tag 0 {tail_c$code}" "Iix_$tag tix_$tag 0 {tail_off}" \
                    "Iqs_$tag tqs_$tag 0 {tail_off}" "Iqx_$tag tqx_$tag 0 {tail_off}" \
                    "Rop_$tag outp_$tag 0 50" "Ron_$tag outn_$tag 0 50"] {
                if {[string first \n$line\n $deck] < 0} {
                    lappend wrong $line
                }
            }
        }
        set wrong
    } -result {}

    test bench-1.5 {gain fixtures have the shunt inductors, transconductance fixtures ammeters to VCC} -body {
        variable gain_tags
        variable transconductance_tags
        set deck [deck]
        set wrong {}
        foreach tag $gain_tags {
            foreach line [list "Xlp_$tag loadp_$tag vcc shunt_inductor" "Xln_$tag loadn_$tag vcc shunt_inductor"] {
                if {[string first \n$line\n $deck] < 0} {
                    lappend wrong $line
                }
            }
        }
        foreach tag $transconductance_tags {
            foreach line [list "Vlp_$tag vcc loadp_$tag 0" "Vln_$tag vcc loadn_$tag 0"] {
                if {[string first \n$line\n $deck] < 0} {
                    lappend wrong $line
                }
            }
        }
        set wrong
    } -result {}

    test bench-1.6 {the inductor model and the tails take their values from the sizing} -body {
        set deck [deck]
        regexp -line {^\.param lshunt=(\S+) lshunt_rs=(\S+) lshunt_cp=(\S+)$} $deck -> inductance series shunt
        set tails [dict create]
        foreach {- code value} [regexp -all -inline {tail_c(\d+)=(\S+)} $deck] {
            dict set tails $code $value
        }
        list $inductance $series $shunt [near [dict get $tails 63] 4e-3 1e-6] \
            [near [dict get $tails 32] [expr {4e-3 * 32 / 63.0}] 1e-5] [dict keys $tails]
    } -result {140.01p 3.519 8.041f 1 1 {08 16 32 48 63}}

    test bench-1.7 {the deck prints exactly the agreed figures and sets no temperature} -body {
        variable printed
        set deck [deck]
        set names {}
        foreach {- list} [regexp -all -inline -line {^print (.*)$} $deck] {
            lappend names {*}$list
        }
        list [expr {[lsort $names] eq [lsort $printed]}] [regexp -nocase -line {^\.temp} $deck]
    } -result {1 0}

    test bench-1.8 {the hand value takes re from the kit's card for the sized Nx} -body {
        regexp -line {^\.param emitter_ohm_tnom=(.*)$} [deck] -> value
        set value
    } -result {{7.13E+00*(4/2)**1*vbic_re}}

    test bench-1.9 {a missing sizing file fails with a clear message} -body {
        set folder [project unsized ""]
        lassign [failure {dilvec::bench::run $folder}] failed code message
        list $failed $code [string match "*sizing.tcl is missing, run dilvec size first" $message]
    } -result {1 DILVEC 1}

    test bench-1.10 {an unknown option fails with the usage} -body {
        failure {dilvec::bench::run [built] --corner tt}
    } -result {1 DILVEC {usage: dilvec benches ?--out DIR?}}

    test bench-1.11 {each pair fixture drives I and Q from one balun and turns its own pair on alone} -body {
        variable pair_tags
        set deck [deck]
        set wrong {}
        foreach tag $pair_tags {
            set on [string range $tag 0 1]
            set lines [list \
                "Vsp_$tag sp_$tag bias dc 0 ac 0.5" "Vsn_$tag sn_$tag bias dc 0 ac 0.5 180" \
                "Rsp_$tag sp_$tag ip_$tag 50" "Rsn_$tag sn_$tag in_$tag 50" \
                "Rqp_$tag sp_$tag qp_$tag 50" "Rqn_$tag sn_$tag qn_$tag 50" \
                "Xlp_$tag loadp_$tag vcc shunt_inductor" "Xln_$tag loadn_$tag vcc shunt_inductor" \
                "Rop_$tag outp_$tag 0 50" "Ron_$tag outn_$tag 0 50"]
            foreach pair {is ix qs qx} {
                lappend lines "I${pair}_$tag t${pair}_$tag 0 {[expr {$pair eq $on ? "tail_c63" : "tail_off"}]}"
            }
            foreach line $lines {
                if {[string first \n$line\n $deck] < 0} {
                    lappend wrong $line
                }
            }
            if {[regexp -all -line "^\\S+_$tag " $deck] != 15} {
                lappend wrong "$tag has [regexp -all -line "^\\S+_$tag " $deck] elements"
            }
        }
        set wrong
    } -result {}

    test bench-1.12 {the pair figures are printed once, in the 60 GHz analysis} -body {
        set deck [deck]
        set start [string first "\nac lin 1 6e+10 6e+10\n" $deck]
        set end [string first "\nac lin " $deck [expr {$start + 1}]]
        set block [string range $deck $start $end]
        set line "print ratio_ix_db ratio_qs_db ratio_qx_db twin_i_deg twin_q_deg path_q_deg balance_db balance_deg"
        list [expr {$start >= 0 && $end > $start}] [expr {[string first \n$line\n $block] >= 0}] \
            [llength [lsearch -all -exact [split $deck \n] $line]]
    } -result {1 1 1}

    test bench-1.13 {ratios go against I straight, and phases are distances from 180 or 0 deg} -body {
        set deck [deck]
        set wrong {}
        foreach line {
            "let pair_qx = v(outp_qx63)-v(outn_qx63)"
            "let ratio_ix_db = db(pair_ix/pair_is)"
            "let ratio_qs_db = db(pair_qs/pair_is)"
            "let ratio_qx_db = db(pair_qx/pair_is)"
            "let twin_i_deg = abs(180-abs(180/pi*ph(pair_ix/pair_is)))"
            "let twin_q_deg = abs(180-abs(180/pi*ph(pair_qx/pair_qs)))"
            "let path_q_deg = abs(180/pi*ph(pair_qs/pair_is))"
            "let balance_gain[3] = abs(db(v(outp_qx63)/v(outn_qx63)))"
            "let balance_phase[3] = abs(180-abs(180/pi*ph(v(outp_qx63)/v(outn_qx63))))"
            "let balance_db = vecmax(balance_gain)"
            "let balance_deg = vecmax(balance_phase)"
        } {
            if {[string first \n$line\n $deck] < 0} {
                lappend wrong $line
            }
        }
        set wrong
    } -result {}

    test bench-1.14 {the existing fixtures keep the I input alone driven and the Q inputs at the bias} -body {
        set deck [deck]
        list [regexp -all -line {^Rq[pn]_\S+ bias q[pn]_\S+ 50$} $deck] [regexp -all -line {^Rq[pn]_\S+ sp_} $deck] \
            [regexp -all -line {^Rq[pn]_\S+ sn_} $deck]
    } -result {14 4 4}

    # DECK IN NGSPICE

    test bench-2.1 {the deck runs at every corner and prints a number for every figure} -body {
        variable printed
        set wrong {}
        foreach corner {tt slow_hot fast_cold} {
            set values [simulate $corner]
            foreach name $printed {
                if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                    lappend wrong $corner.$name
                }
            }
        }
        set wrong
    } -result {}

    test bench-2.2 {the deck's hand value equals a hand calculation at every corner} -body {
        set wrong {}
        foreach corner {tt slow_hot fast_cold} {
            set values [simulate $corner]
            foreach code {32 63} {
                set hand [hand_ms $corner [expr {4e-3 * $code / 63.0}]]
                set deck [dict get $values gm_hand_c${code}_ms]
                if {![near $deck $hand 1e-5]} {
                    lappend wrong "$corner code $code: deck $deck, hand $hand"
                }
            }
        }
        set wrong
    } -result {}

    test bench-2.3 {the deck's hand value equals dilvec's HBT equations at every corner} -body {
        variable root
        set kit_root [dilvec::kit::root]
        set limits [dilvec::kit::limits [file join $root signoff phase_shifter.limits.toml]]
        set card [dilvec::hbt::card $kit_root]
        set nx [dict get [sizing] vga.nx]
        set wrong {}
        foreach corner {tt slow_hot fast_cold} {
            set entry [dilvec::kit::corner $limits $corner]
            set temp [dict get $entry temp]
            set device [dilvec::hbt::device $card [dilvec::hbt::multipliers $kit_root [dict get $entry hbt]] $nx $temp]
            set kelvin [dilvec::hbt::kelvin $temp]
            set re [dilvec::hbt::resistance_at [dict get $device re] [dict get $device xre] $kelvin [dict get $device tnom]]
            set values [simulate $corner]
            foreach code {32 63} {
                set tcl [expr {1000.0 * [dilvec::hbt::pair_gm_eff [expr {4e-3 * $code / 63.0}] $re $kelvin]}]
                set deck [dict get $values gm_hand_c${code}_ms]
                if {![near $deck $tcl 1e-5]} {
                    lappend wrong "$corner code $code: deck $deck, dilvec $tcl"
                }
            }
        }
        set wrong
    } -result {}

    # The kit's knee current, nf and self-heating keep the simulated value
    # 8 to 15 % under the hand value. A factor of 2 anywhere lands far outside.
    test bench-2.4 {on the stand-in cell the measured transconductance is 0.80 to 0.95 of the hand value} -body {
        set wrong {}
        foreach corner {tt slow_hot fast_cold} {
            set values [simulate $corner]
            foreach name {gm_ratio_c32 gm_ratio_c63} {
                set ratio [dict get $values $name]
                if {!($ratio >= 0.80 && $ratio <= 0.95)} {
                    lappend wrong "$corner $name $ratio"
                }
            }
        }
        set wrong
    } -result {}

    test bench-2.5 {at tt every figure of the vga rows is printed exactly once, as a number} -body {
        variable root
        simulate tt
        set log [slurp [file join [built] benches tt.log]]
        set figures [regexp -all -inline {figure = "vga\.(\w+)"} [slurp [file join $root signoff phase_shifter.toml]]]
        set wrong {}
        foreach {- name} $figures {
            set values [regexp -all -inline -line "^$name = (\\S+)\$" $log]
            if {[llength $values] != 2 || ![dilvec::is_number [lindex $values 1]]} {
                lappend wrong "$name: $values"
            }
        }
        list [expr {[llength $figures] / 2 >= 14}] $wrong
    } -result {1 {}}

    # The stand-in cell is symmetric, so the four pairs agree to rounding.
    test bench-2.6 {on the stand-in cell at tt the pairs agree and the outputs balance} -body {
        set values [simulate tt]
        set wrong {}
        foreach name {ratio_ix_db ratio_qs_db ratio_qx_db twin_i_deg twin_q_deg path_q_deg balance_db balance_deg} {
            set value [dict get $values $name]
            if {abs($value) > 1e-6 || ($name ni {ratio_ix_db ratio_qs_db ratio_qx_db} && $value < 0)} {
                lappend wrong "$name $value"
            }
        }
        set wrong
    } -result {}

    # The off twin then sits in parallel with Q straight, so the Cbc feedthrough
    # of the Q input no longer cancels and the other pairs move too.
    test bench-2.7 {swapped collectors of Q crossed put it 180 deg from its twin at about its own gain} -body {
        set values [variant q_crossed_swapped {
            "XQQX1 LOADN QP" "XQQX1 LOADP QP" "XQQX2 LOADP QN" "XQQX2 LOADN QN"}]
        list [expr {[dict get $values twin_q_deg] > 170}] [expr {abs([dict get $values ratio_qx_db]) < 3}] \
            [expr {[dict get $values balance_db] < 1e-6}]
    } -result {1 1 1}

    test bench-2.8 {a Q straight pair at half size loses gain against I straight and turns from its twin} -body {
        set values [variant q_straight_half {
            "XQQS1 LOADP QP TAIL_QS VSS npn13G2 Nx=2" "XQQS1 LOADP QP TAIL_QS VSS npn13G2 Nx=1"
            "XQQS2 LOADN QN TAIL_QS VSS npn13G2 Nx=2" "XQQS2 LOADN QN TAIL_QS VSS npn13G2 Nx=1"}]
        list [expr {[dict get $values ratio_qs_db] < -1}] [expr {abs([dict get $values ratio_ix_db]) < 1}] \
            [expr {[dict get $values twin_q_deg] > 1}] [expr {[dict get $values path_q_deg] > 1}] \
            [expr {[dict get $values balance_db] < 1e-6}]
    } -result {1 1 1 1 1}
}

namespace delete ::bench_test
