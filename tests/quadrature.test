namespace eval ::quadrature_test {
    namespace import ::tcltest::*

    variable scratch [file join $::root build tests quadrature]
    variable pi [expr {acos(-1.0)}]

    # TOLERANCES
    # The ideal network in dilvec is exact to rounding. A factor of 2 in R or
    # C is 6 dB, and I and Q swapped turn the angle by 180 deg.
    variable hand_db 0.001
    variable hand_deg 0.01
    # On the schematic the bench and the model share every element, and they
    # came within 0.001 dB and 0.002 deg at the three corners.
    variable schematic_db 0.01
    variable schematic_deg 0.05

    variable figures {
        amplitude_57_db phase_57_deg predicted_amplitude_57_db predicted_phase_57_deg
        amplitude_60_db phase_60_deg predicted_amplitude_60_db predicted_phase_60_deg
        amplitude_64_db phase_64_deg predicted_amplitude_64_db predicted_phase_64_deg
        sized_amplitude_60_db sized_phase_60_deg gap_db gap_deg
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

    # An rppd element with a contact of 1 uohm, since Rppd stamps 1/contact
    proc resistor {ohm} {
        set contact 1e-6
        return [dict create ohm $ohm end 0.0 body [expr {$ohm - 2.0 * $contact}] contact $contact]
    }

    # Polyphase of ideal parts. Its ratio does not depend on the source, the
    # DC block or the bias rppd, which all sit ahead of the node that feeds
    # both branches.
    proc ideal {ohm farad} {
        return [dict create \
            source_ohm 50.0 load_ohm 50.0 wiring 0.0 \
            block {ohm 0.0 farad 150e-15} bias [resistor 2000.0] \
            r [resistor $ohm] c [dict create ohm 0.0 farad $farad] \
            inductor {henry 85e-12 ohm 2.0 farad 13e-15} \
            rload [resistor 280.0] cout {ohm 0.0 farad 35e-15}]
    }

    # A pair matrix that loads each base with a conductance and nothing else
    proc conductance {siemens} {
        set values [lrepeat 32 0.0]
        lset values 0 $siemens
        lset values 10 $siemens
        return $values
    }

    # dilvec's Q/I in dB and deg at one frequency, with the I straight pair
    # at code 1 and every other pair at code 0, or with the Q straight pair
    # on instead
    proc model {elements hz matrix_on {on i}} {
        set table [dict create matrix [dict create 0 [list [lrepeat 32 0.0]] 1 [list $matrix_on]]]
        set model [dilvec::states::assemble $elements [list $hz] $table 63]
        set codes [expr {$on eq "i" ? {1 0} : {0 1}}]
        return [lindex [dilvec::states::balance $model {*}$codes] 0]
    }

    # Q/I of the RC-CR branches from their common node, with a conductance on
    # the I outputs alone
    proc hand {ohm farad hz siemens} {
        variable pi
        set omega [expr {2.0 * $pi * $hz}]
        set capacitor [list 0.0 [expr {$omega * $farad}]]
        set resistor [list [expr {1.0 / $ohm}] 0.0]
        set i [dilvec::vector::divide $resistor [dilvec::vector::add [dilvec::vector::add $resistor $capacitor] [list $siemens 0.0]]]
        set q [dilvec::vector::divide $capacitor [dilvec::vector::add $capacitor $resistor]]
        set ratio [dilvec::vector::divide $q $i]
        return [list [expr {20.0 * log10([dilvec::vector::magnitude $ratio])}] [dilvec::vector::phase_deg $ratio]]
    }

    # The parts of a balance that miss a reference: level, angle, both or none
    proc misses {balance reference} {
        variable hand_db
        variable hand_deg
        lassign $balance level angle
        lassign $reference reference_level reference_angle
        set missed {}
        if {abs($level - $reference_level) > $hand_db} {
            lappend missed level
        }
        if {abs([dilvec::vector::phase_difference $angle $reference_angle]) > $hand_deg} {
            lappend missed angle
        }
        return $missed
    }

    # A project root under build/tests/quadrature with the design and limits
    # files, its own sizing, schematics and netlists, made once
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
            dilvec::xschem::run $folder --out [file join build xschem]
            dilvec::xschem::netlists $folder --schematics [file join build xschem] --out [file join build netlist]
        }
        set project $folder
        return $project
    }

    # The kit at tt as signoff's header gives it, and the schematic netlists
    # with the collector wiring of the drawn vga, which dilvec's model holds
    proc inputs {} {
        variable inputs
        if {[info exists inputs]} {
            return $inputs
        }
        set folder [project]
        set design [dilvec::design::load [dilvec::design::default_path $folder]]
        set sizing [dilvec::size::load $folder]
        set wiring [dilvec::size::wiring $design [dict get $sizing vga.nx]]
        set out [file join $folder build inputs]
        file mkdir $out
        set header [file join $out header.spice]
        dilvec::write_text $header [join {
            "* tt"
            ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ"
            ".temp 27" ".param vdd=1.8"
        } \n]\n
        set vga [slurp [file join $folder build netlist vga.spice]]
        set count [regsub -line {^\.ends\s*$} $vga "Cwp LOADP VSS $wiring\nCwn LOADN VSS $wiring\n.ends" vga]
        if {$count != 1} {
            error "the vga netlist has $count .ends lines"
        }
        set netlist [file join $out cells.spice]
        dilvec::write_text $netlist [slurp [file join $folder build netlist polyphase.spice]]$vga
        set inputs [dict create folder $folder header $header netlist $netlist design $design sizing $sizing]
        return $inputs
    }

    proc deck {} {
        set inputs [inputs]
        set limits [dilvec::kit::limits [dilvec::size::limits_path [dict get $inputs folder]]]
        return [dilvec::quadrature::deck [dict get $inputs design] [dict get $inputs sizing] \
            [dilvec::kit::corner $limits tt] [dict get $inputs header] [dict get $inputs netlist]]
    }

    # The bench run once at tt on the schematic, as name value pairs
    proc simulated {} {
        variable simulated
        if {[info exists simulated]} {
            return $simulated
        }
        set inputs [inputs]
        set folder [dict get $inputs folder]
        set text [printed {
            dilvec::quadrature::run $folder polyphase --corner tt --out [file join $folder build bench tt] \
                --header [dict get $inputs header] --netlist [dict get $inputs netlist]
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

    # DECK

    test quadrature-1.1 {the deck begins with its title and generator and includes the header and the cells} -body {
        set lines [split [deck] \n]
        set inputs [inputs]
        list [lindex $lines 0] [string match "* generated by bin/dilvec bench polyphase *" [lindex $lines 1]] \
            [expr {".include \"[dict get $inputs header]\"" in $lines}] \
            [expr {".include \"[dict get $inputs netlist]\"" in $lines}]
    } -result {{polyphase bench at corner tt} 1 1 1}

    test quadrature-1.2 {the polyphase feeds the vga, with the straight pairs at mid-scale and the crossed pairs off} -body {
        set text [deck]
        set sizing [dict get [inputs] sizing]
        regexp -line {^\.param tail_on=(\S+) tail_off=(\S+)$} $text -> on off
        list [regexp -all -line {^Xpolyphase rfp rfn bias ip in qp qn 0 polyphase$} $text] \
            [regexp -all -line {^Xvga ip in qp qn tail_is tail_ix tail_qs tail_qx loadp loadn outp outn vcc 0 vga$} $text] \
            [regexp -all -inline -line {^I\w+ tail_\w+ 0 \S+$} $text] \
            [regexp -all -line {^Ce(is|ix|qs|qx) tail_\1 0 \{emitter_node\}$} $text] \
            [expr {abs($on - 32.0 / 63.0 * [dict get $sizing vga.tail.full_ma] * 1e-3) < 1e-9}] \
            [expr {$off == $dilvec::bench::off_tail_a}]
    } -result {1 1 {{Iis tail_is 0 {tail_on}} {Iix tail_ix 0 {tail_off}} {Iqs tail_qs 0 {tail_on}} {Iqx tail_qx 0 {tail_off}}} 4 1 1}

    test quadrature-1.3 {pair copies at codes 0 and 32 only, the base nodes saved, and one sweep over the band} -body {
        set text [deck]
        list [lsort -unique [regexp -all -inline -line {^Xpair_c\d\dd\d} $text]] \
            [regexp -all -line {^\.save v\(ip\) v\(in\) v\(qp\) v\(qn\)$} $text] \
            [regexp -all -inline -line {^ac .*$} $text] \
            [regexp -all -line {^set num_threads=1$} $text]
    } -result {{Xpair_c00d1 Xpair_c00d2 Xpair_c00d3 Xpair_c00d4 Xpair_c32d1 Xpair_c32d2 Xpair_c32d3 Xpair_c32d4} 1 {{ac lin 15 57000000000 64000000000}} 1}

    # PREDICTION AGAINST THE HAND VALUE

    test quadrature-2.1 {unloaded, dilvec's Q/I is j omega R C at 57 GHz} -body {
        set hand [hand 100.0 26.0e-15 57e9 0.0]
        list [misses [model [ideal 100.0 26.0e-15] 57e9 [lrepeat 32 0.0]] $hand] \
            [format %.3f [lindex $hand 0]] [format %.3f [lindex $hand 1]]
    } -result {{} -0.619 90.000}

    test quadrature-2.2 {with a conductance on the I bases alone, dilvec's Q/I is the hand value} -body {
        set hand [hand 100.0 26.0e-15 57e9 0.004]
        list [misses [model [ideal 100.0 26.0e-15] 57e9 [conductance 0.004]] $hand] \
            [format %.3f [lindex $hand 0]] [format %.3f [lindex $hand 1]]
    } -result {{} 1.182 80.670}

    test quadrature-2.3 {a factor of 2 in C or R, I and Q swapped, or the load on Q fail the comparison} -body {
        set hand [hand 100.0 26.0e-15 57e9 0.004]
        set swapped [list [expr {-[lindex $hand 0]}] [expr {-[lindex $hand 1]}]]
        set loaded_q [model [ideal 100.0 26.0e-15] 57e9 [conductance 0.004] q]
        list [misses [model [ideal 100.0 52.0e-15] 57e9 [conductance 0.004]] $hand] \
            [misses [model [ideal 200.0 26.0e-15] 57e9 [conductance 0.004]] $hand] \
            [misses [model [ideal 100.0 26.0e-15] 57e9 [conductance 0.004]] $swapped] \
            [misses $loaded_q $hand]
    } -result {{level angle} {level angle} {level angle} {level angle}}

    # GAP

    test quadrature-3.1 {the gap takes the largest difference, whichever frequency holds it} -body {
        set predicted {{0.0 90.0} {0.0 90.0}}
        list [dilvec::quadrature::gap {{0.3 90.5} {0.1 90.2}} $predicted {0 1}] \
            [dilvec::quadrature::gap {{0.1 90.2} {0.3 90.5}} $predicted {0 1}] \
            [dilvec::quadrature::gap {{0.3 90.5} {0.1 90.2}} $predicted {1}]
    } -result {{0.3 0.5} {0.3 0.5} {0.1 0.20000000000000284}}

    test quadrature-3.2 {the phase gap is wrapped and has no sign} -body {
        dilvec::quadrature::gap {{0.0 179.5} {-0.2 0.0}} {{0.0 -179.5} {0.0 0.4}} {0 1}
    } -result {0.2 1.0}

    test quadrature-3.3 {the printed frequencies must lie on the band} -body {
        list [dilvec::quadrature::Indices [lmap ghz {57 57.5 60 63.5 64} {expr {$ghz * 1e9}}]] \
            [failure {dilvec::quadrature::Indices [lmap ghz {57 60 63.5} {expr {$ghz * 1e9}}]}]
    } -result {{0 2 4} {DILVEC {64 GHz is not a point of the band}}}

    # MEASURED BALANCE

    test quadrature-4.1 {the measured ratio is Q over I of the differential base voltages} -body {
        set columns [dict create v(ip) {{1.0 0.0}} v(in) {{-1.0 0.0}} v(qp) {{0.0 1.0}} v(qn) {{0.0 -1.0}}]
        lmap value [lindex [dilvec::quadrature::measured $columns 1] 0] {format %.3f $value}
    } -result {0.000 90.000}

    test quadrature-4.2 {a missing node or a short vector fails} -body {
        set columns [dict create v(ip) {{1.0 0.0}} v(in) {{-1.0 0.0}} v(qp) {{0.0 1.0}}]
        set short [dict create v(ip) {{1.0 0.0}} v(in) {{-1.0 0.0}} v(qp) {{0.0 1.0}} v(qn) {{0.0 -1.0}}]
        list [failure {dilvec::quadrature::measured $columns 1}] [failure {dilvec::quadrature::measured $short 2}]
    } -result {{DILVEC {ngspice wrote no v(qn)}} {DILVEC {ngspice wrote 1 points of v(ip), 2 expected}}}

    # COMMAND

    test quadrature-5.1 {a cell other than polyphase fails with the usage} -body {
        failure {dilvec::quadrature::run [project] vga --corner tt}
    } -result {DILVEC {usage: dilvec bench polyphase ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?}}

    test quadrature-5.2 {without a corner option or SIGNOFF_CORNER the command fails} -body {
        set inputs [inputs]
        failure {dilvec::quadrature::run [project] polyphase --out [file join [project] build nothing] \
            --header [dict get $inputs header] --netlist [dict get $inputs netlist]}
    } -match glob -result {DILVEC {no --corner and no SIGNOFF_CORNER: usage*}}

    test quadrature-5.3 {a missing header named by SIGNOFF_HEADER fails} -setup {
        set saved [array get ::env SIGNOFF_*]
        set ::env(SIGNOFF_HEADER) [file join [project] build missing header.spice]
    } -body {
        failure {dilvec::quadrature::run [project] polyphase --corner tt --out [file join [project] build nothing] \
            --netlist [dict get [inputs] netlist]}
    } -cleanup {
        unset ::env(SIGNOFF_HEADER)
        array set ::env $saved
    } -match glob -result {DILVEC {*missing/header.spice: file not found}}

    test quadrature-5.4 {an unknown corner fails} -body {
        set inputs [inputs]
        failure {dilvec::quadrature::run [project] polyphase --corner nokit_corner --out [file join [project] build nothing] \
            --header [dict get $inputs header] --netlist [dict get $inputs netlist]}
    } -match glob -result {DILVEC {unknown corner 'nokit_corner'*}}

    test quadrature-5.5 {a netlist without the vga voids the run} -body {
        set inputs [inputs]
        set netlist [file join [project] build inputs polyphase_only.spice]
        dilvec::write_text $netlist [slurp [file join [project] build netlist polyphase.spice]]
        failure {dilvec::quadrature::run [project] polyphase --corner tt --out [file join [project] build broken] \
            --header [dict get $inputs header] --netlist $netlist}
    } -match glob -result {DILVEC {ngspice failed at the polyphase bench at corner tt*}}

    # RUN AT TT ON THE SCHEMATIC

    test quadrature-6.1 {at tt every figure is printed once, as a number} -body {
        variable figures
        set simulated [simulated]
        list [expr {[lsort [dict keys $simulated]] eq [lsort $figures]}] [expr {[llength $simulated] == 2 * [llength $figures]}] \
            [lsort -unique [lmap {name value} $simulated {dilvec::is_number $value}]]
    } -result {1 1 1}

    test quadrature-6.2 {at tt ngspice and dilvec agree on the schematic at every printed frequency} -body {
        variable schematic_db
        variable schematic_deg
        set simulated [simulated]
        set missed {}
        foreach ghz {57 60 64} {
            if {abs([dict get $simulated amplitude_${ghz}_db] - [dict get $simulated predicted_amplitude_${ghz}_db]) > $schematic_db} {
                lappend missed amplitude_$ghz
            }
            if {abs([dict get $simulated phase_${ghz}_deg] - [dict get $simulated predicted_phase_${ghz}_deg]) > $schematic_deg} {
                lappend missed phase_$ghz
            }
        }
        list $missed [expr {[dict get $simulated gap_db] <= $schematic_db}] [expr {[dict get $simulated gap_deg] <= $schematic_deg}]
    } -result {{} 1 1}

    test quadrature-6.3 {at tt the balance near 60 GHz is close to j omega R C of the sized parts} -body {
        set sizing [dict get [inputs] sizing]
        set hand [hand [dict get $sizing poly.r.ohm] [expr {[dict get $sizing poly.c.ff] * 1e-15}] 60e9 0.0]
        set simulated [simulated]
        list [expr {abs([dict get $simulated amplitude_60_db] - [lindex $hand 0]) < 0.2}] \
            [expr {abs([dict get $simulated phase_60_deg] - 90.0) < 1.0}]
    } -result {1 1}
}
namespace delete ::quadrature_test
