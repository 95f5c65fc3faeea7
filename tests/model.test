namespace eval ::model_test {
    namespace import ::tcltest::*

    variable scratch [file join $::root build tests model]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit_root [file join $pdk_root ihp-sg13g2]
    variable decks {pair pair_deck path path_deck gain_mid {gain_deck mid} gain_full {gain_deck full} passive passive_deck}
    variable off_tail 1n  ;# leakage of an open quadrant switch, as in the bench

    # TOLERANCES
    # dilvec's VBIC gm leaves out the reverse current and the roll-off at 1 GHz, under 1 % together
    variable gm_tolerance 0.02
    # The twin on a 1 nA tail rather than at zero bias, and the VBIC terms the hybrid-pi leaves out, under 1 %
    variable path_gm_tolerance 0.03
    variable path_phase_deg 3.0
    # As for Gm, and the other path's bases on 50 ohm rather than grounded, about 0.1 dB at tt
    variable gain_db 0.5
    variable gain_phase_deg 5.0
    # The same kit equations, apart from the 0.01 ohm and 0.01 fF steps of the sizing file
    variable passive_tolerance 0.005
    # The sweep steps 0.1 GHz, and the falling Gm pulls the gain peak slightly off the node's resonance
    variable centre_ghz 1.0

    # HELPERS

    proc spill {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Empty when dilvec's figure lies within the tolerance of the simulated
    # one, else a line with both: relative, in dB, or in degrees of phase
    proc miss {kind name value simulated tolerance} {
        switch -- $kind {
            relative {
                set deviation [expr {abs($value - $simulated) / abs($simulated)}]
            }
            decibel {
                set deviation [expr {abs($value - $simulated)}]
            }
            phase {
                set deviation [expr {abs([dilvec::vector::phase_difference $value $simulated])}]
            }
        }
        if {$deviation <= $tolerance} {
            return {}
        }
        return [list [format "%s: dilvec %.5g, ngspice %.5g" $name $value $simulated]]
    }

    # Sizing at tt as dilvec size does it, kept with the figures it reports
    proc sized {} {
        variable sized
        variable kit_root
        if {[info exists sized]} {
            return $sized
        }
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
        set corner [dilvec::kit::corner $limits tt]
        set rules [dilvec::kit::rules $kit_root]
        set models [dilvec::size::models $kit_root $corner]

        set stages [dict create]
        set gains [dict create]
        for {set nx [dict get $design nx_min]} {$nx <= [dict get $design nx_max]} {incr nx} {
            dict set stages $nx [dilvec::size::stage $design $models $rules $corner $nx]
            dict set gains $nx [dict get $stages $nx path gain_db]
        }
        set stage [dict get $stages [dilvec::size::best_nx $gains]]
        set figures [dict create tt [dilvec::size::corner_figures $design $models $corner $stage]]
        set sized [dict create design $design corner $corner models $models stage $stage figures [dict get $figures tt] \
            sizing [dilvec::size::sizing $design $stage $figures tt]]
        return $sized
    }

    proc sizing {key} {
        dict get [sized] sizing $key
    }

    # Runs one deck in its own folder under build/tests/model and returns the
    # name = value lines it printed
    proc simulate {name text} {
        variable scratch
        variable pdk_root
        variable kit_root
        variable simulated
        if {[info exists simulated($name)]} {
            return $simulated($name)
        }
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        spill [file join $folder $name.sp] $text
        file copy [file join $kit_root libs.tech ngspice .spiceinit] $folder

        set here [pwd]
        cd $folder
        set failed [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=$pdk_root ngspice -b $name.sp 2>@1} log]
        cd $here
        spill [file join $folder $name.log] $log
        if {$failed || [regexp -line {^(Error|ERROR|Fatal).*$} $log line]} {
            error "ngspice failed on $name.sp: [expr {[info exists line] ? $line : $log}]"
        }
        set values [dict create]
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $log] {
            dict set values $key $value
        }
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s+=\s+\S+\s+at=\s+(\S+)} $log] {
            dict set values ${key}_at $value
        }
        set simulated($name) $values
        return $values
    }

    # One figure that a deck printed, the deck run on first use
    proc figure {deck key} {
        variable decks
        set values [simulate $deck [{*}[dict get $decks $deck]]]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "ngspice printed no number for $key in $deck.sp"
        }
        dict get $values $key
    }

    # DECKS
    # Kit sections and temperature of the sizing corner, tt
    proc preamble {title} {
        set corner [dict get [sized] corner]
        return [join [list $title \
            ".lib cornerHBT.lib hbt_[dict get $corner hbt]" \
            ".lib cornerRES.lib res_[dict get $corner res]" \
            ".lib cornerCAP.lib cap_[dict get $corner cap]" \
            ".temp [dict get $corner temp]" ""] \n]
    }

    # A differential source of 1 V, half on each side, behind source_ohm per side
    proc drive {plus minus} {
        set ohm [dict get [sized] design source_ohm]
        return [join [list \
            "Vbias bias 0 [sizing vga.base_bias_v]" \
            "Vsp sp bias dc 0 ac 0.5" \
            "Vsn sn bias dc 0 ac 0.5 180" \
            "Rsp sp $plus $ohm" \
            "Rsn sn $minus $ohm" ""] \n]
    }

    # One pair, its bases on the bias with no source resistance, its
    # collectors on the supply
    proc pair_deck {} {
        set vcc [dict get [sized] corner vdd]
        set nx [sizing vga.nx]
        set text [preamble "npn13G2 pair at mid-scale and full scale"]
        append text "Vbias bias 0 [sizing vga.base_bias_v]\n"
        append text "Vbp bp bias dc 0 ac 0.5\n"
        append text "Vbn bn bias dc 0 ac 0.5 180\n"
        foreach scale {mid full} {
            append text "Vcp_$scale cp_$scale 0 $vcc\n"
            append text "Vcn_$scale cn_$scale 0 $vcc\n"
            append text "It_$scale t_$scale 0 [sizing vga.tail.${scale}_ma]m\n"
            append text "X1_$scale cp_$scale bp t_$scale 0 npn13G2 Nx=$nx\n"
            append text "X2_$scale cn_$scale bn t_$scale 0 npn13G2 Nx=$nx\n"
        }
        append text [join {
            .control
            "set num_threads=1"
            "ac lin 1 1e9 1e9"
            "let gm_mid = real(i(vcn_mid) - i(vcp_mid))"
            "let gm_full = real(i(vcn_full) - i(vcp_full))"
            "print gm_mid gm_full"
            .endc
            .end ""} \n]
        return $text
    }

    # The I path at mid-scale with its crossed twin on an off tail and the
    # collectors on the supply
    proc path_deck {} {
        variable off_tail
        set vcc [dict get [sized] corner vdd]
        set nx [sizing vga.nx]
        set text [preamble "I path transconductance at mid-scale"]
        append text [drive ip in]
        append text "Vlp loadp 0 $vcc\n"
        append text "Vln loadn 0 $vcc\n"
        append text "Iis tis 0 [sizing vga.tail.mid_ma]m\n"
        append text "Iix tix 0 $off_tail\n"
        foreach {name collector base emitter} {QIS1 loadp ip tis QIS2 loadn in tis QIX1 loadn ip tix QIX2 loadp in tix} {
            append text "X$name $collector $base $emitter 0 npn13G2 Nx=$nx\n"
        }
        append text [join [list \
            .control \
            "set num_threads=1" \
            "ac lin 1 [dict get [sized] design f_center_ghz]e9 [dict get [sized] design f_center_ghz]e9" \
            "let path_gm = i(vln) - i(vlp)" \
            "let gm_real = real(path_gm)" \
            "let gm_imaginary = imag(path_gm)" \
            "print gm_real gm_imaginary" \
            .endc \
            .end ""] \n]
        return $text
    }

    # The whole core with the I path on, the sized network and the wiring of
    # the design targets on each collector node, at the centre and swept around it
    proc gain_deck {scale} {
        variable off_tail
        set design [dict get [sized] design]
        set vcc [dict get [sized] corner vdd]
        set nx [sizing vga.nx]
        set wiring [expr {[dict get $design collector_wiring_ff] + [dict get $design collector_wiring_per_nx_ff] * $nx}]
        set f [dict get $design f_center_ghz]
        set text [preamble "vga path gain at $scale scale"]
        append text [drive ip in]
        append text "Rqp bias qp [dict get $design source_ohm]\n"
        append text "Rqn bias qn [dict get $design source_ohm]\n"
        append text "Vcc vcc 0 $vcc\n"
        append text "Iis tis 0 [sizing vga.tail.${scale}_ma]m\n"
        foreach tail {tix tqs tqx} {
            append text "I$tail $tail 0 $off_tail\n"
        }
        foreach {name collector base emitter} {
            QIS1 loadp ip tis QIS2 loadn in tis QIX1 loadn ip tix QIX2 loadp in tix
            QQS1 loadp qp tqs QQS2 loadn qn tqs QQX1 loadn qp tqx QQX2 loadp qn tqx
        } {
            append text "X$name $collector $base $emitter 0 npn13G2 Nx=$nx\n"
        }
        foreach side {p n} {
            append text "Lshunt$side load$side middle$side [sizing vga.lshunt.ph]p\n"
            append text "Rshunt$side middle$side vcc [sizing vga.lshunt.rs_ohm]\n"
            append text "Cshunt$side load$side vcc [sizing vga.lshunt.cp_ff]f\n"
            append text "Cwiring$side load$side 0 ${wiring}f\n"
            append text "XRL$side load$side vcc 0 rppd w=[sizing vga.rload.w_um]u l=[sizing vga.rload.l_um]u b=0\n"
            append text "XCO$side out$side load$side cap_cmim w=[sizing vga.cout.w_um]u l=[sizing vga.cout.l_um]u\n"
            append text "Rout$side out$side 0 [dict get $design load_ohm]\n"
        }
        append text [join [list \
            .control \
            "set num_threads=1" \
            "ac lin 1 ${f}e9 ${f}e9" \
            "let gain = 2 * (v(outp) - v(outn))" \
            "let gain_db = db(gain)" \
            "let gain_deg = 180 / pi * ph(gain)" \
            "print gain_db gain_deg" \
            "ac lin 401 [expr {$f - 20}]e9 [expr {$f + 20}]e9" \
            "let magnitude = mag(2 * (v(outp) - v(outn)))" \
            "meas ac peak max magnitude" \
            .endc \
            .end ""] \n]
        return $text
    }

    # One rppd and one cap_cmim of the sized geometry, each from a source to ground
    proc passive_deck {} {
        set text [preamble "rppd and cap_cmim of the sized geometry"]
        append text "Vr r 0 dc 0 ac 1\n"
        append text "XRL r 0 0 rppd w=[sizing vga.rload.w_um]u l=[sizing vga.rload.l_um]u b=0\n"
        append text "Vc c 0 dc 0 ac 1\n"
        append text "XCO c 0 cap_cmim w=[sizing vga.cout.w_um]u l=[sizing vga.cout.l_um]u\n"
        append text [join {
            .control
            "set num_threads=1"
            "ac lin 1 1e6 1e6"
            "let resistance = real(-1 / i(vr))"
            "let capacitance = imag(-i(vc)) / (2 * pi * real(frequency))"
            "print resistance capacitance"
            .endc
            .end ""} \n]
        return $text
    }

    # GM_EFF OF THE PAIR AT 1 GHZ
    test model-1.1 {VBIC gm_eff of the pair at mid-scale and full scale against ngspice} -body {
        variable gm_tolerance
        concat \
            [miss relative "gm_eff mid mS" [sizing vga.gm_eff.model_mid_ms] [expr {1e3 * [figure pair gm_mid]}] $gm_tolerance] \
            [miss relative "gm_eff full mS" [sizing vga.gm_eff.model_full_ms] [expr {1e3 * [figure pair gm_full]}] $gm_tolerance]
    } -result {}

    # PATH TRANSCONDUCTANCE AT THE CENTRE FREQUENCY
    proc path_gm {} {
        list [figure path gm_real] [figure path gm_imaginary]
    }

    test model-2.1 {magnitude of Gm with the crossed twin and the source against ngspice} -body {
        variable path_gm_tolerance
        miss relative "|Gm| S" [dilvec::vector::magnitude [dict get [sized] stage path path_gm]] \
            [dilvec::vector::magnitude [path_gm]] $path_gm_tolerance
    } -result {}

    test model-2.2 {phase of Gm against ngspice} -body {
        variable path_phase_deg
        miss phase "angle Gm deg" [dilvec::vector::phase_deg [dict get [sized] stage path path_gm]] \
            [dilvec::vector::phase_deg [path_gm]] $path_phase_deg
    } -result {}

    # PATH GAIN OF THE SIZED NETWORK
    test model-3.1 {path gain at mid-scale in dB against ngspice} -body {
        variable gain_db
        miss decibel "gain dB" [sizing vga.path_gain_db] [figure gain_mid gain_db] $gain_db
    } -result {}

    test model-3.2 {phase of the path gain at mid-scale against ngspice} -body {
        variable gain_phase_deg
        miss phase "gain deg" [dilvec::vector::phase_deg [dict get [sized] stage path gain]] \
            [figure gain_mid gain_deg] $gain_phase_deg
    } -result {}

    test model-3.3 {the tt rows of the corner table against ngspice at mid-scale and full scale} -body {
        variable gain_db
        variable gain_phase_deg
        set differences {}
        foreach scale {mid full} {
            set path [dict get [sized] figures $scale path]
            lappend differences {*}[miss decibel "$scale gain dB" [dict get $path gain_db] [figure gain_$scale gain_db] $gain_db]
            lappend differences {*}[miss phase "$scale gain deg" [dilvec::vector::phase_deg [dict get $path gain]] \
                [figure gain_$scale gain_deg] $gain_phase_deg]
        }
        set differences
    } -result {}

    # RPPD AND CAP_CMIM OF THE SIZED GEOMETRY
    test model-4.1 {rppd resistance against the kit's model} -body {
        variable passive_tolerance
        miss relative "rppd ohm" [sizing vga.rload.ohm] [figure passive resistance] $passive_tolerance
    } -result {}

    test model-4.2 {cap_cmim capacitance against the kit's model} -body {
        variable passive_tolerance
        miss relative "cap_cmim fF" [sizing vga.cout.ff] [expr {1e15 * [figure passive capacitance]}] $passive_tolerance
    } -result {}

    # CENTRE OF THE TANK
    test model-5.1 {the simulated gain peaks at the centre frequency dilvec tunes to} -body {
        variable centre_ghz
        set centre [dict get [sized] design f_center_ghz]
        set peak [expr {1e-9 * [figure gain_mid peak_at]}]
        expr {abs($peak - $centre) <= $centre_ghz ? "" : "gain peak at $peak GHz, tuned to $centre GHz"}
    } -result {}

    # THE TOLERANCES REJECT A FACTOR OF 2, A SWAPPED EDGE AND A SWAPPED SIGN
    test model-6.1 {a doubled gm_eff is rejected} -body {
        variable gm_tolerance
        llength [miss relative "gm_eff mid mS" [expr {2.0 * [sizing vga.gm_eff.model_mid_ms]}] \
            [expr {1e3 * [figure pair gm_mid]}] $gm_tolerance]
    } -result 1

    test model-6.2 {Gm with the sign of its phase swapped is rejected} -body {
        variable path_phase_deg
        llength [miss phase "angle Gm deg" [expr {-[dilvec::vector::phase_deg [dict get [sized] stage path path_gm]]}] \
            [dilvec::vector::phase_deg [path_gm]] $path_phase_deg]
    } -result 1

    test model-6.3 {a path gain twice the size, 6 dB up, is rejected} -body {
        variable gain_db
        llength [miss decibel "gain dB" [expr {[sizing vga.path_gain_db] + 20.0 * log10(2.0)}] \
            [figure gain_mid gain_db] $gain_db]
    } -result 1

    test model-6.4 {an inverted path gain is rejected} -body {
        variable gain_phase_deg
        llength [miss phase "gain deg" [expr {[dilvec::vector::phase_deg [dict get [sized] stage path gain]] + 180.0}] \
            [figure gain_mid gain_deg] $gain_phase_deg]
    } -result 1

    test model-6.5 {an rppd with its width and length swapped is rejected} -body {
        variable passive_tolerance
        set swapped [dilvec::output::rppd [dict get [sized] models rppd] [sizing vga.rload.l_um] [sizing vga.rload.w_um]]
        llength [miss relative "rppd ohm" [dict get $swapped ohm] [figure passive resistance] $passive_tolerance]
    } -result 1
}
namespace delete ::model_test
