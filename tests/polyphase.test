namespace eval ::polyphase_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests polyphase]
    variable pi [expr {acos(-1.0)}]

    # IDEAL PARTS OF THE NGSPICE DECK
    variable ideal_ohm 100.0
    variable ideal_farad 26.5258e-15

    # TOLERANCES
    # The ideal network in dilvec is exact to rounding, and the only parts
    # away from ideal are 1 mohm of source, a 1 uF DC block and 1 Tohm of bias
    variable hand_ratio 1e-4
    variable hand_deg 0.01
    # ngspice prints seven digits
    variable spice_db 0.01
    variable spice_deg 0.05
    # Both sides evaluate the same r3_cmc equations
    variable rppd_tolerance 1e-3

    # HELPERS

    # The checks that a ratio fails against the hand value: magnitude
    # (relative), angle (deg), both or none
    proc misses {ratio hand} {
        variable hand_ratio
        variable hand_deg
        set missed {}
        set size [dilvec::vector::magnitude $hand]
        if {abs([dilvec::vector::magnitude $ratio] - $size) > $hand_ratio * $size} {
            lappend missed magnitude
        }
        if {abs([dilvec::vector::phase_difference [dilvec::vector::phase_deg $ratio] [dilvec::vector::phase_deg $hand]]) > $hand_deg} {
            lappend missed angle
        }
        return $missed
    }

    # An rppd element with a contact of 1 uohm rather than 0: Rppd stamps
    # 1/contact, and a zero contact puts an infinite conductance in the matrix.
    proc resistor {ohm} {
        set contact 1e-6
        return [dict create ohm $ohm end 0.0 body [expr {$ohm - 2.0 * $contact}] contact $contact]
    }

    # Polyphase of ideal parts behind a near-ideal source. The collector
    # network is there only so that pairs can be stamped, and touches no base.
    proc ideal {ohm farad} {
        return [dict create \
            source_ohm 1e-3 load_ohm 50.0 wiring 0.0 \
            block {ohm 0.0 farad 1e-6} bias [resistor 1e12] \
            r [resistor $ohm] c [dict create ohm 0.0 farad $farad] \
            inductor {henry 100e-12 ohm 2.0 farad 0.0} \
            rload [resistor 300.0] cout {ohm 0.0 farad 35e-15}]
    }

    # Q/I of the one-stage network built from the network's own parts, with
    # R and C as dilvec draws them (rc) or with R and C swapped (cr), which
    # also swaps I and Q
    proc built {ohm farad omega order} {
        set network [dilvec::network::create {ap an ip in qp qn}]
        foreach side {p n} sign {1 -1} {
            dilvec::network::resistor network a$side gnd 1e-3
            dilvec::network::inject network a$side [list [expr {0.5 * $sign / 1e-3}] 0.0]
            if {$order eq "rc"} {
                dilvec::network::resistor network a$side i$side $ohm
                dilvec::network::capacitor network i$side gnd $farad $omega
                dilvec::network::capacitor network a$side q$side $farad $omega
                dilvec::network::resistor network q$side gnd $ohm
            } else {
                dilvec::network::capacitor network a$side i$side $farad $omega
                dilvec::network::resistor network i$side gnd $ohm
                dilvec::network::resistor network a$side q$side $ohm
                dilvec::network::capacitor network q$side gnd $farad $omega
            }
        }
        set voltages [dilvec::network::voltages $network]
        dilvec::vector::divide \
            [dilvec::vector::subtract [dict get $voltages qp] [dict get $voltages qn]] \
            [dilvec::vector::subtract [dict get $voltages ip] [dict get $voltages in]]
    }

    # The design's elements from build/sizing.tcl at tt
    proc design_elements {} {
        variable design_elements
        if {![info exists design_elements]} {
            set design [dilvec::design::load [dilvec::design::default_path $::root]]
            set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
            set corner [dilvec::kit::corner $limits tt]
            set models [dilvec::size::models [dilvec::kit::root] $corner]
            set sizing [dilvec::size::load $::root]
            set design_elements [dict create corner $corner sizing $sizing \
                elements [dilvec::polyphase::elements $design $sizing $models $corner]]
        }
        return $design_elements
    }

    # A pair that is only a capacitance at each base, with 1 nS on each
    # collector so that the collector nodes are not left floating
    proc capacitive_pair {farad omega} {
        set values [dilvec::network::zeros 16]
        lset values 1 [expr {$omega * $farad}]
        lset values 11 [expr {$omega * $farad}]
        lset values 20 1e-9
        lset values 30 1e-9
        return $values
    }

    # Every pair of one side with the same base capacitance per pair
    proc loads {i_farad q_farad omega} {
        set i [capacitive_pair $i_farad $omega]
        set q [capacitive_pair $q_farad $omega]
        return [dict create is $i ix $i qs $q qx $q]
    }

    # Runs one deck in its own folder under build/tests/polyphase and returns
    # the name = value numbers it printed
    proc simulate {name text} {
        variable scratch
        variable simulated
        if {[info exists simulated($name)]} {
            return $simulated($name)
        }
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        dilvec::write_text [file join $folder $name.sp] $text
        set log [dilvec::ngspice $folder $name "the $name deck of polyphase.test"]
        set values [dict create]
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $log] {
            dict set values $key $value
        }
        set simulated($name) $values
        return $values
    }

    proc figure {name text key} {
        set values [simulate $name $text]
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "ngspice printed no number for $key in $name.sp"
        }
        return [dict get $values $key]
    }

    # UNLOADED POLYPHASE AGAINST THE HAND VALUE
    # From an ideal source, I = 1/(1 + j w R C) and Q = j w R C/(1 + j w R C),
    # so Q/I = j w R C.
    proc pole {} {
        variable ideal_ohm
        variable ideal_farad
        return [expr {1.0 / ($ideal_ohm * $ideal_farad)}]
    }

    test polyphase-1.1 {equal amplitude and +90 deg at 1/(2 pi R C)} -body {
        variable ideal_ohm
        variable ideal_farad
        misses [dilvec::polyphase::ratio [ideal $ideal_ohm $ideal_farad] [pole]] {0.0 1.0}
    } -result {}

    test polyphase-1.2 {|Q/I| = 2 and +90 deg at twice the frequency} -body {
        variable ideal_ohm
        variable ideal_farad
        misses [dilvec::polyphase::ratio [ideal $ideal_ohm $ideal_farad] [expr {2.0 * [pole]}]] {0.0 2.0}
    } -result {}

    test polyphase-1.3 {the checks reject R doubled and C doubled} -body {
        variable ideal_ohm
        variable ideal_farad
        list \
            [misses [dilvec::polyphase::ratio [ideal [expr {2.0 * $ideal_ohm}] $ideal_farad] [pole]] {0.0 1.0}] \
            [misses [dilvec::polyphase::ratio [ideal $ideal_ohm [expr {2.0 * $ideal_farad}]] [pole]] {0.0 1.0}] \
            [misses [dilvec::polyphase::ratio [ideal $ideal_ohm [expr {2.0 * $ideal_farad}]] [expr {2.0 * [pole]}]] {0.0 2.0}]
    } -result {magnitude magnitude magnitude}

    # Swapped, Q/I = 1/(j w R C): -90 deg, and 1/2 at twice the frequency
    test polyphase-1.4 {the checks reject R and C swapped, and pass the same network drawn right} -body {
        variable ideal_ohm
        variable ideal_farad
        list \
            [misses [built $ideal_ohm $ideal_farad [pole] rc] {0.0 1.0}] \
            [misses [built $ideal_ohm $ideal_farad [expr {2.0 * [pole]}] rc] {0.0 2.0}] \
            [misses [built $ideal_ohm $ideal_farad [pole] cr] {0.0 1.0}] \
            [misses [built $ideal_ohm $ideal_farad [expr {2.0 * [pole]}] cr] {0.0 2.0}]
    } -result {{} {} angle {magnitude angle}}

    # IDEAL POLYPHASE AGAINST NGSPICE
    proc ideal_deck {} {
        variable cases
        return [dilvec::read_text [file join $cases polyphase_ideal.sp]]
    }

    proc ideal_ratio {{ohm ""} {farad ""}} {
        variable pi
        variable ideal_ohm
        variable ideal_farad
        if {$ohm eq ""} {
            set ohm $ideal_ohm
        }
        if {$farad eq ""} {
            set farad $ideal_farad
        }
        return [dilvec::polyphase::ratio [ideal $ohm $farad] [expr {2.0 * $pi * 60e9}]]
    }

    # The checks that a ratio fails against ngspice's, in dB and deg
    proc spice_misses {ratio} {
        variable spice_db
        variable spice_deg
        set missed {}
        set decibel [expr {20.0 * log10([dilvec::vector::magnitude $ratio])}]
        if {abs($decibel - [figure ideal [ideal_deck] ratio_db]) > $spice_db} {
            lappend missed magnitude
        }
        if {abs([dilvec::vector::phase_difference [dilvec::vector::phase_deg $ratio] [figure ideal [ideal_deck] ratio_deg]]) > $spice_deg} {
            lappend missed angle
        }
        return $missed
    }

    test polyphase-2.1 {Q/I of the ideal parts at 60 GHz against ngspice} -body {
        spice_misses [ideal_ratio]
    } -result {}

    test polyphase-2.2 {ngspice gives 0 dB and 90 deg for the ideal deck, as by hand} -body {
        variable spice_db
        variable spice_deg
        list [expr {abs([figure ideal [ideal_deck] ratio_db]) <= $spice_db}] \
            [expr {abs([figure ideal [ideal_deck] ratio_deg] - 90.0) <= $spice_deg}]
    } -result {1 1}

    test polyphase-2.3 {the tolerances reject C doubled and R and C swapped} -body {
        variable ideal_ohm
        variable ideal_farad
        variable pi
        list [spice_misses [ideal_ratio $ideal_ohm [expr {2.0 * $ideal_farad}]]] \
            [spice_misses [built $ideal_ohm $ideal_farad [expr {2.0 * $pi * 60e9}] cr]]
    } -result {magnitude angle}

    # CHOICE OF C UNDER AN UNEQUAL LOAD
    # With a load CI on each I base and CQ on each Q base, from an ideal source,
    # Q/I = j w R C (1 + j w R (C + CI))/(1 + j w R (C + CQ)). More CI raises
    # |Q/I| and more CQ lowers it, and |Q/I| grows with C, so a heavier I side
    # needs a smaller C and a heavier Q side a larger one. With CI = CQ the
    # load cancels and C = 1/(w R) whatever its size.
    proc hand_c {ohm omega i_farad q_farad} {
        set low [expr {0.125 / ($omega * $ohm)}]
        set high [expr {8.0 / ($omega * $ohm)}]
        for {set pass 0} {$pass < 100} {incr pass} {
            set farad [expr {sqrt($low * $high)}]
            set x [expr {$omega * $ohm * $farad}]
            set a [expr {$omega * $ohm * ($farad + $i_farad)}]
            set q [expr {$omega * $ohm * ($farad + $q_farad)}]
            if {$x * $x * (1.0 + $a * $a) > 1.0 + $q * $q} {
                set high $farad
            } else {
                set low $farad
            }
        }
        return [expr {sqrt($low * $high)}]
    }

    # 20 fF from each of the two pairs on a base, and 25 fF on the heavier side
    variable base_farad 20e-15
    variable heavy_farad 25e-15

    proc chosen {elements i_farad q_farad} {
        variable pi
        set omega [expr {2.0 * $pi * 60e9}]
        dilvec::polyphase::balance_c $elements $omega [loads $i_farad $q_farad $omega]
    }

    test polyphase-3.1 {ideal parts: C = 1/(w R) under an equal load, the hand C under unequal ones} -body {
        variable pi
        variable ideal_ohm
        variable ideal_farad
        variable base_farad
        variable heavy_farad
        set omega [expr {2.0 * $pi * 60e9}]
        set elements [ideal $ideal_ohm $ideal_farad]
        set result {}
        foreach {i q} [list $base_farad $base_farad $heavy_farad $base_farad $base_farad $heavy_farad] {
            set hand [hand_c $ideal_ohm $omega [expr {2.0 * $i}] [expr {2.0 * $q}]]
            lappend result [expr {abs([chosen $elements $i $q] / $hand - 1.0) <= 1e-4}]
        }
        lappend result [expr {abs([hand_c $ideal_ohm $omega 40e-15 40e-15] * $omega * $ideal_ohm - 1.0) <= 1e-9}]
    } -result {1 1 1 1}

    test polyphase-3.2 {the design's elements: a heavier I side gives a smaller C, a heavier Q side a larger one} -body {
        variable base_farad
        variable heavy_farad
        set elements [dict get [design_elements] elements]
        set balanced [chosen $elements $base_farad $base_farad]
        set heavy_i [chosen $elements $heavy_farad $base_farad]
        set heavy_q [chosen $elements $base_farad $heavy_farad]
        list [expr {$heavy_i < 0.98 * $balanced}] [expr {$heavy_q > 1.02 * $balanced}]
    } -result {1 1}

    test polyphase-3.3 {the design's elements with the chosen C balance I and Q} -body {
        variable pi
        variable base_farad
        variable heavy_farad
        set omega [expr {2.0 * $pi * 60e9}]
        set elements [dict get [design_elements] elements]
        set result {}
        foreach {i q} [list $base_farad $base_farad $heavy_farad $base_farad $base_farad $heavy_farad] {
            dict set elements c farad [chosen $elements $i $q]
            set ratio [dilvec::polyphase::ratio $elements $omega [loads $i $q $omega]]
            lappend result [expr {abs([dilvec::vector::magnitude $ratio] - 1.0) <= 1e-6}]
        }
        set result
    } -result {1 1 1}

    # RPPD OF THE POLYPHASE AGAINST NGSPICE
    # One rppd of the drawn R driven from each end in turn, the other end on
    # a 0 V source and the body at ground
    proc rppd_deck {{postsim 0}} {
        set corner [dict get [design_elements] corner]
        set sizing [dict get [design_elements] sizing]
        set geometry "w=[dict get $sizing poly.r.w_um]u l=[dict get $sizing poly.r.l_um]u b=0 postsim=$postsim"
        set lines [list "rppd of the polyphase R as a two-port at 60 GHz, postsim $postsim" \
            "* written by tests/polyphase.test" \
            ".lib cornerRES.lib res_[dict get $corner res]" \
            ".temp [dict get $corner temp]" \
            "Va a 0 dc 0 ac 1" \
            "Vab ab 0 dc 0" \
            "XA a ab 0 rppd $geometry" \
            "Vba ba 0 dc 0" \
            "Vb b 0 dc 0 ac 1" \
            "XB ba b 0 rppd $geometry" \
            .control \
            "set num_threads=1" \
            "ac lin 1 60e9 60e9"]
        foreach {name source} {y11 va y21 vab y22 vb y12 vba} {
            lappend lines "let ${name}_real = real(-i($source))" "let ${name}_imaginary = imag(-i($source))"
        }
        lappend lines "print y11_real y11_imaginary y21_real y21_imaginary y22_real y22_imaginary y12_real y12_imaginary" \
            .endc .end ""
        return [join $lines \n]
    }

    # Two-port of the network between a and b, name.1 and name.2 inside
    proc two_port {network} {
        set matrix [dict get [dilvec::network::reduce $network {a b} r.1 r.2] matrix]
        return [dict create y11 [lrange $matrix 0 1] y12 [lrange $matrix 2 3] \
            y21 [lrange $matrix 4 5] y22 [lrange $matrix 6 7]]
    }

    proc rppd_two_port {resistor omega} {
        set network [dilvec::network::create {a b r.1 r.2}]
        dilvec::polyphase::Rppd network r a b $resistor $omega
        return [two_port $network]
    }

    # The earlier model, with each end's capacitance on the outer node
    proc outer_two_port {resistor omega} {
        set network [dilvec::network::create {a b r.1 r.2}]
        dilvec::network::resistor network a r.1 [dict get $resistor contact]
        dilvec::network::resistor network r.1 r.2 [dict get $resistor body]
        dilvec::network::resistor network r.2 b [dict get $resistor contact]
        dilvec::network::capacitor network a gnd [dict get $resistor end] $omega
        dilvec::network::capacitor network b gnd [dict get $resistor end] $omega
        return [two_port $network]
    }

    # The parts of a two-port that miss ngspice's by more than the tolerance
    proc rppd_misses {two_port {postsim 0}} {
        variable rppd_tolerance
        set missed {}
        foreach name {y11 y21 y22 y12} {
            foreach part {real imaginary} value [dict get $two_port $name] {
                set simulated [figure rppd_$postsim [rppd_deck $postsim] ${name}_$part]
                if {abs($value - $simulated) > $rppd_tolerance * abs($simulated)} {
                    lappend missed [format "%s %s: dilvec %.6g, ngspice %.6g" $name $part $value $simulated]
                }
            }
        }
        return $missed
    }

    test polyphase-4.1 {rppd of the polyphase R in dilvec's network against ngspice at 60 GHz} -body {
        variable pi
        rppd_misses [rppd_two_port [dict get [design_elements] elements r] [expr {2.0 * $pi * 60e9}]]
    } -result {}

    test polyphase-4.2 {the end capacitance on the outer nodes is rejected} -body {
        variable pi
        set missed [rppd_misses [outer_two_port [dict get [design_elements] elements r] [expr {2.0 * $pi * 60e9}]]]
        lmap line $missed {lrange $line 0 1}
    } -result {{y11 imaginary:} {y21 imaginary:} {y22 imaginary:} {y12 imaginary:}}

    # An extracted rppd carries postsim = 1, which leaves less in the model
    proc extracted_r {} {
        set corner [dict get [design_elements] corner]
        set sizing [dict get [design_elements] sizing]
        set models [dilvec::size::models [dilvec::kit::root] $corner]
        set resistor [dilvec::output::rppd [dict get $models rppd] [dict get $sizing poly.r.w_um] [dict get $sizing poly.r.l_um] \
            [dict get $corner temp] 1]
        return [dict create ohm [dict get $resistor ohm] end [dict get $resistor end_f] \
            body [dict get $resistor body] contact [dict get $resistor contact]]
    }

    test polyphase-4.3 {rppd with postsim 1 in dilvec's network against ngspice at 60 GHz} -body {
        variable pi
        rppd_misses [rppd_two_port [extracted_r] [expr {2.0 * $pi * 60e9}]] 1
    } -result {}

    test polyphase-4.4 {postsim 1 takes 1.1 ohm from each contact of a 4 um rppd, and postsim 0 against it fails} -body {
        variable pi
        set plain [dict get [design_elements] elements r]
        set extracted [extracted_r]
        list [format %.3f [expr {[dict get $plain contact] - [dict get $extracted contact]}]] \
            [expr {[llength [rppd_misses [rppd_two_port $plain [expr {2.0 * $pi * 60e9}]] 1]] > 0}]
    } -result {1.125 1}

    # DRAWN POLYPHASE FROM A NETLIST
    proc stand_in {{route 0.0}} {
        variable cases
        source [file join $cases polyphase_sizing.tcl]
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        dict set design poly_route_ohm $route
        set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
        set corner [dilvec::kit::corner $limits tt]
        set models [dilvec::size::models [dilvec::kit::root] $corner]
        return [dict create design $design sizing [array get sizing] corner $corner models $models]
    }

    proc drawn_ratio {case {pairs {}}} {
        variable cases
        variable pi
        set stand_in [stand_in]
        dict with stand_in {}
        set elements [dilvec::polyphase::elements $design $sizing $models $corner]
        set read [dilvec::polyphase::netlist [file join $cases $case]]
        dict set elements drawn [dilvec::polyphase::drawn $read $models [dict get $corner temp]]
        dilvec::polyphase::ratio $elements [expr {2.0 * $pi * 60e9}] $pairs
    }

    proc sized_ratio {route {pairs {}}} {
        variable pi
        set stand_in [stand_in $route]
        dict with stand_in {}
        set elements [dilvec::polyphase::elements $design $sizing $models $corner [expr {$route > 0.0}]]
        dilvec::polyphase::ratio $elements [expr {2.0 * $pi * 60e9}] $pairs
    }

    # dB and deg apart, rounded
    proc apart {a b} {
        list [format %.4f [expr {20.0 * log10([dilvec::vector::magnitude $a] / [dilvec::vector::magnitude $b])}]] \
            [format %.4f [dilvec::vector::phase_difference [dilvec::vector::phase_deg $a] [dilvec::vector::phase_deg $b]]]
    }

    test polyphase-5.1 {the drawn case is read with its continuation line and scale suffixes} -body {
        variable cases
        set read [dilvec::polyphase::netlist [file join $cases polyphase_drawn.spice]]
        set parts [dict get $read parts]
        list [dict get $read ports] [llength $parts] \
            [lmap part $parts {dict get $part kind}] \
            [lmap part [lrange $parts 2 2] {list [dict get $part w_um] [dict get $part l_um] [dict get $part postsim]}] \
            [lmap part [lrange $parts 12 end] {format %.4g [dict get $part value]}]
    } -result {{rfp rfn bias ip in qp qn vss} 17 {cmim rppd rppd cmim cmim rppd cmim rppd rppd cmim cmim rppd resistor resistor resistor resistor resistor} {{4.0 1.2 0}} {4 4 4 4 0.001}}

    test polyphase-5.2 {the schematic netlist gives the sized network's Q/I, unloaded and loaded} -body {
        variable pi
        set omega [expr {2.0 * $pi * 60e9}]
        set pairs [loads 40e-15 30e-15 $omega]
        list [apart [drawn_ratio polyphase_schematic.spice] [sized_ratio 0.0]] \
            [apart [drawn_ratio polyphase_schematic.spice $pairs] [sized_ratio 0.0 $pairs]]
    } -result {{0.0000 0.0000} {0.0000 0.0000}}

    # The sizing adds the route inside the contacts, the drawn case outside
    # them, so the end capacitance sits 4 ohm further from the output and the
    # angle moves by a few hundredths of a degree.
    test polyphase-5.3 {4 ohm routes in the drawn case match poly_route_ohm 4 in the sizing, and not 0 or 8} -body {
        set drawn [drawn_ratio polyphase_drawn.spice]
        lassign [apart $drawn [sized_ratio 4.0]] level angle
        list [expr {abs($level) < 0.001}] [expr {abs($angle) < 0.05}] \
            [expr {abs([lindex [apart $drawn [sized_ratio 0.0]] 0]) > 0.2}] \
            [expr {abs([lindex [apart $drawn [sized_ratio 8.0]] 0]) > 0.2}]
    } -result {1 1 1 1}

    test polyphase-5.4 {a part the polyphase does not have, or a broken line, fails} -body {
        variable cases
        set result {}
        foreach name {mos multiplier bent width value negative unended inductor} {
            if {[catch {dilvec::polyphase::netlist [file join $cases polyphase_drawn_$name.spice]} message options]} {
                lappend result [list $name [dict get $options -errorcode] [regsub {^.*?: } $message {}]]
            } else {
                lappend result [list $name passed]
            }
        }
        join $result \n
    } -result {mos DILVEC {'X4 QP ap VSS VSS sg13_lv_nmos w=4u l=0.13u' is neither an rppd nor a cap_cmim}
multiplier DILVEC {'X5 qp_r bias_q VSS rppd w=4u l=1.2u m=2' has m other than 1}
bent DILVEC {'X8 an in_r VSS rppd w=4u l=1.2u b=1' has b other than 0}
width DILVEC {'X9 IN BIAS cap_cmim l=4u' has no positive w}
value DILVEC {cannot read the value 4.0ohm in 'Rw1 in_r IN 4.0ohm'}
negative DILVEC {'Rw1 in_r IN -4.0' is not positive}
unended DILVEC {no complete subcircuit polyphase}
inductor DILVEC {cannot read 'Lw4 bias_q BIAS 1p'}}

    test polyphase-5.5 {a polyphase with a port missing, or with I and Q in another order, fails} -body {
        set stand_in [stand_in]
        set result {}
        foreach ports {{rfp rfn bias ip in qp qn} {rfp rfn bias qp qn ip in vss}} {
            catch {dilvec::polyphase::drawn [dict create ports $ports parts {}] [dict get $stand_in models] 27.0} message
            lappend result $message
        }
        join $result \n
    } -result {the polyphase has the ports rfp rfn bias ip in qp qn, where rfp rfn bias ip in qp qn vss are expected
the polyphase has the ports rfp rfn bias qp qn ip in vss, where rfp rfn bias ip in qp qn vss are expected}
}
namespace delete ::polyphase_test
