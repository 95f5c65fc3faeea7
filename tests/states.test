namespace eval ::states_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests states]
    variable frequencies {57e9 60e9 64e9}
    variable case_frequencies [lmap ghz {57 60.5 64} {expr {$ghz * 1e9}}]
    variable pairs {{63 0} {-20 46} {5 -2}}

    # TOLERANCES
    # At small signal the pairs compose exactly. At tt the three pairs came
    # within 0.02 deg and 0.002 dB of ngspice.
    variable phase_tolerance_deg 0.1
    variable level_tolerance_db 0.02
    # The project's own target for the prediction on the schematic at tt
    variable prediction_target_deg 1.0

    # HELPERS

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc polar {magnitude angle} {
        set radians [expr {$angle * acos(-1.0) / 180.0}]
        return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }

    # Gains of four states in steps of 90 deg at each frequency, from the
    # angle of state 0, the error of each state and its level in dB
    proc table {origins errors levels} {
        set gains {}
        set k 0
        foreach state_errors $errors state_levels $levels {
            set row {}
            foreach origin $origins error $state_errors level $state_levels {
                lappend row [polar [expr {10.0 ** ($level / 20.0)}] [expr {$origin + 90.0 * $k + $error}]]
            }
            lappend gains $row
            incr k
        }
        return $gains
    }

    # HAND TABLE
    # State 0 lies at -100, 20 and 170 deg at 57, 60 and 64 GHz, so states 2
    # and 3 cross the 180 deg cut. State 1 peaks at 44.99 deg, inside half a
    # step, and state 2 at 45.01 deg, past it.
    variable hand_origins {-100.0 20.0 170.0}
    variable hand_errors {
        {0.0 0.0 0.0}
        {44.99 2.0 -3.0}
        {1.0 -45.01 0.5}
        {-2.0 10.0 4.0}
    }
    variable hand_levels {
        {-6.0 -6.5 -6.0}
        {-7.0 -6.0 -6.2}
        {-5.0 -7.5 -5.8}
        {-6.0 -8.0 -6.0}
    }

    proc figures {errors} {
        variable hand_origins
        variable hand_levels
        variable frequencies
        return [dilvec::states::figures [table $hand_origins $errors $hand_levels] $frequencies 4]
    }

    proc rounded {figures} {
        set result {}
        foreach key {phase_states rms_phase_error_deg rms_amplitude_error_db s21_min_db
                     worst_peak_error_deg worst_peak_state worst_peak_ghz} {
            set value [dict get $figures $key]
            if {![string is integer -strict $value]} {
                set value [format %.3f $value]
            }
            lappend result $value
        }
        return $result
    }

    # A scratch folder holding a case file as states.dat
    proc folder {case} {
        variable cases
        variable scratch
        set folder [file join $scratch cases [file rootname $case]]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $cases $case] [file join $folder states.dat]
        return $folder
    }

    # The good case with lines changed by regsub, as states.dat of a scratch folder
    proc variant {pattern replacement} {
        variable cases
        variable scratch
        set folder [file join $scratch cases variant]
        file delete -force $folder
        file mkdir $folder
        dilvec::write_text [file join $folder states.dat] \
            [regsub -all -line $pattern [slurp [file join $cases states_good.dat]] $replacement]
        return $folder
    }

    proc results {folder {log states_good_log.txt}} {
        variable cases
        variable case_frequencies
        dilvec::states::results $folder [slurp [file join $cases $log]] 2 $case_frequencies
    }

    # Standard output of a script, which is not passed on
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
                append captured [encoding convertfrom utf-8 [lindex $args 0]]
                return ""
            }
        }
        return ""
    }

    # A project root under build/tests/states with the design and limits
    # files, its own sizing, schematics, netlists and the pair characterised
    # at tt, made once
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
            dilvec::pair::run $folder --corner tt
        }
        set project $folder
        return $project
    }

    # dilvec's prediction and the direct ngspice run of the three pairs at tt
    proc composed {} {
        variable composed
        variable pairs
        if {[info exists composed]} {
            return $composed
        }
        set folder [project]
        set design [dilvec::design::load [dilvec::design::default_path $folder]]
        set sizing [dilvec::size::load $folder]
        set limits [dilvec::kit::limits [dilvec::size::limits_path $folder]]
        set corner [dilvec::kit::corner $limits tt]
        set models [dilvec::size::models [dilvec::kit::root] $corner]
        set table [dilvec::pair::read [file join $folder build pair tt pair.txt]]
        set model [dilvec::states::model $design $sizing $models $corner $table]
        set predicted [dilvec::states::predict $model $pairs]

        set out [file join $folder build direct]
        file delete -force $out
        file mkdir $out
        dilvec::write_text [file join $out states.sp] [dilvec::states::deck $design $sizing $corner $pairs \
            [file normalize [file join $folder build netlist]] "three code pairs at tt"]
        set log [dilvec::ngspice $out states "three code pairs at tt"]
        set simulated [dilvec::states::results $out $log [llength $pairs] [dict get $model frequencies]]
        set composed [dict create frequencies [dict get $model frequencies] predicted $predicted \
            simulated [dict get $simulated gains]]
        return $composed
    }

    # One line for each state and frequency where two sets of gains differ by
    # more than the tolerances
    proc misses {predicted simulated frequencies} {
        variable pairs
        variable phase_tolerance_deg
        variable level_tolerance_db
        set lines {}
        foreach pair $pairs mine $predicted theirs $simulated {
            foreach a $mine b $theirs frequency $frequencies {
                set phase [dilvec::vector::phase_difference [dilvec::vector::phase_deg $a] [dilvec::vector::phase_deg $b]]
                set level [expr {20.0 * log10([dilvec::vector::magnitude $a] / [dilvec::vector::magnitude $b])}]
                if {abs($phase) > $phase_tolerance_deg || abs($level) > $level_tolerance_db} {
                    lappend lines [format "(%s) at %g GHz: %.3f deg, %.4f dB" [join $pair ", "] \
                        [expr {$frequency / 1e9}] $phase $level]
                }
            }
        }
        return $lines
    }

    # The whole study at tt, run once, with what it printed
    proc study {} {
        variable study
        if {![info exists study]} {
            set folder [project]
            set study [printed {dilvec::states::run $folder --corner tt}]
        }
        return $study
    }

    # FIGURES ON A HAND TABLE
    # RMS phase error over states 1 to 3: at 57 GHz sqrt((44.99^2 + 1 + 4)/3)
    # = 26.007, at 60 GHz sqrt((4 + 45.01^2 + 100)/3) = 26.645, at 64 GHz
    # sqrt((9 + 0.25 + 16)/3) = 2.901.
    # RMS level less its mean over all four states: at 57 GHz the mean is -6
    # and sqrt(2/4) = 0.707, at 60 GHz the mean is -7 and sqrt(2.5/4) = 0.791,
    # at 64 GHz sqrt(0.08/4) = 0.141.
    test states-1.1 {figures of the hand table} -body {
        rounded [figures $hand_errors]
    } -result {3 26.645 0.791 -8.000 45.010 2 60.000}

    test states-1.2 {a state 44.99 deg off counts and one 45.01 deg off does not} -body {
        set counts {}
        foreach error {44.99 45.01 -44.99 -45.01} {
            set changed {{0.0 0.0 0.0} {1.0 2.0 3.0} {1.0 2.0 3.0} {-2.0 3.0 4.0}}
            lset changed 3 2 $error
            lappend counts $error [dict get [figures $changed] phase_states]
        }
        set counts
    } -result {44.99 4 45.01 3 -44.99 4 -45.01 3}

    test states-1.3 {the worst peak error placed first, on state 1 at 57 GHz} -body {
        set changed $hand_errors
        lset changed 1 0 -50.0
        lrange [rounded [figures $changed]] 4 end
    } -result {50.000 1 57.000}

    test states-1.4 {the worst peak error placed last, on state 3 at 64 GHz} -body {
        set changed $hand_errors
        lset changed 3 2 50.0
        lrange [rounded [figures $changed]] 4 end
    } -result {50.000 3 64.000}

    # The same gains at 57 and 64 GHz give bit-equal errors
    test states-1.5 {on a tie the worst peak error is the first frequency's} -body {
        set gains [table {30.0 30.0} {{0.0 0.0} {2.0 2.0} {1.0 1.0} {-1.0 -1.0}} [lrepeat 4 {-6.0 -6.0}]]
        set figures [dilvec::states::figures $gains {57e9 64e9} 4]
        list [format %.3f [dict get $figures worst_peak_error_deg]] [dict get $figures worst_peak_state] \
            [format %.3f [dict get $figures worst_peak_ghz]]
    } -result {2.000 1 57.000}

    # State 0 at 179 deg, state 1 0.5 deg late, state 2 1 deg early at -2 deg,
    # state 3 0.3 deg early at 88.7 deg
    test states-1.6 {an error across the 180 deg cut is wrapped} -body {
        set gains [table {179.0} {{0.0} {0.5} {-1.0} {-0.3}} {{-6.0} {-6.0} {-6.0} {-6.0}}]
        set figures [dilvec::states::figures $gains {60e9} 4]
        list [dict get $figures phase_states] [format %.3f [dict get $figures worst_peak_error_deg]] \
            [dict get $figures worst_peak_state] [format %.3f [dict get $figures rms_phase_error_deg]]
    } -result {4 1.000 2 0.668}

    test states-1.7 {a table of three states for four fails} -body {
        dilvec::states::figures [lrange [table $hand_origins $hand_errors $hand_levels] 0 2] $frequencies 4
    } -returnCodes error -errorCode DILVEC -result {3 states given, 4 expected}

    test states-1.8 {a state with a frequency too few fails} -body {
        set gains [table $hand_origins $hand_errors $hand_levels]
        lset gains 2 [lrange [lindex $gains 2] 0 1]
        dilvec::states::figures $gains $frequencies 4
    } -returnCodes error -errorCode DILVEC -result {a state has 2 frequencies, 3 expected}

    test states-1.9 {a state with a frequency too many fails} -body {
        set gains [table $hand_origins $hand_errors $hand_levels]
        lset gains 3 end+1 {0.5 0.5}
        dilvec::states::figures $gains $frequencies 4
    } -returnCodes error -errorCode DILVEC -result {a state has 4 frequencies, 3 expected}

    test states-1.10 {gains over another band than the frequencies given fail} -body {
        dilvec::states::figures [table $hand_origins $hand_errors $hand_levels] {57e9 64e9} 4
    } -returnCodes error -errorCode DILVEC -result {a state has 3 frequencies, 2 expected}

    test states-1.11 {an empty band fails} -body {
        dilvec::states::figures {{} {} {} {}} {} 4
    } -returnCodes error -match glob -result *

    # PREDICTION AGAINST SIMULATION
    # Differences of 0.8 deg across the cut (179.5 against -179.7), 0.3 deg
    # and 0.5 deg, so that the largest comes first and, reversed, last
    test states-2.1 {the largest phase difference across the cut, in both orders and both roles} -body {
        set mine [list [polar 1.0 179.5] [polar 1.0 10.3] [polar 1.0 -60.5]]
        set theirs [list [polar 1.0 -179.7] [polar 1.0 10.0] [polar 1.0 -60.0]]
        lmap {predicted simulated} [list $mine $theirs $theirs $mine [lreverse $mine] [lreverse $theirs] \
                [lrange $mine 1 1] [lrange $theirs 1 1]] {
            format %.3f [dilvec::states::prediction_error $predicted $simulated]
        }
    } -result {0.800 0.800 0.800 0.300}

    test states-2.2 {a difference of 0.99 deg across the cut is inside 1 deg, 1.01 deg is past it} -body {
        lmap simulated {-179.41 -179.39} {
            set error [dilvec::states::prediction_error [list [polar 1.0 179.6]] [list [polar 1.0 $simulated]]]
            list [format %.3f $error] [expr {$error <= $prediction_target_deg}]
        }
    } -result {{0.990 1} {1.010 0}}

    # Levels 0.021 dB low, 0.019 dB high and 0.005 dB high, with phases
    # across the cut
    test states-2.3 {the largest level difference, in both orders and both roles} -body {
        set mine [list [polar [expr {10.0 ** (-0.021 / 20.0)}] -179.9] [polar [expr {10.0 ** (0.019 / 20.0)}] 179.9] \
            [polar [expr {10.0 ** (0.005 / 20.0)}] 45.0]]
        set theirs [list [polar 1.0 179.9] [polar 1.0 -179.9] [polar 1.0 44.0]]
        lmap {predicted simulated} [list $mine $theirs $theirs $mine [lreverse $mine] [lreverse $theirs] \
                [lrange $mine 1 1] [lrange $theirs 1 1]] {
            set error [dilvec::states::level_error $predicted $simulated]
            list [format %.4f $error] [expr {$error <= $level_tolerance_db}]
        }
    } -result {{0.0210 0} {0.0210 0} {0.0210 0} {0.0190 1}}

    test states-2.4 {lists of unequal length fail} -body {
        list [catch {dilvec::states::prediction_error [list {1.0 0.0} {0.0 1.0}] [list {1.0 0.0}]} message] $message \
            [catch {dilvec::states::level_error [list {1.0 0.0}] [list {1.0 0.0} {0.0 1.0}]} message] $message
    } -result {1 {2 predicted gains against 1 simulated} 1 {1 predicted gains against 2 simulated}}

    test states-2.5 {empty lists fail} -body {
        list [catch {dilvec::states::prediction_error {} {}} message options] $message [dict get $options -errorcode] \
            [catch {dilvec::states::level_error {} {}} message options] $message [dict get $options -errorcode]
    } -result {1 {0 predicted gains against 0 simulated} DILVEC 1 {0 predicted gains against 0 simulated} DILVEC}

    # NGSPICE RESULTS
    test states-3.1 {a good states.dat and log of two states} -body {
        set found [results [folder states_good.dat]]
        list [lmap power [dict get $found powers] {format %.3f $power}] \
            [lmap row [dict get $found gains] {lmap gain $row {lmap part $gain {format %.3f $part}}}]
    } -result {{7.250 6.500} {{{-0.500 0.250} {-0.450 0.300} {-0.400 0.350}} {{0.125 -0.600} {0.150 -0.550} {0.175 -0.500}}}}

    test states-3.2 {a log without the power line of one state} -body {
        results [folder states_good.dat] states_missing_power_log.txt
    } -returnCodes error -errorCode DILVEC -result {ngspice printed no number for power_mw_s01}

    test states-3.3 {a power that is nan} -body {
        results [folder states_good.dat] states_nan_power_log.txt
    } -returnCodes error -errorCode DILVEC -result {ngspice printed no number for power_mw_s01}

    test states-3.4 {a power that is not a number} -body {
        results [folder states_good.dat] states_garbled_power_log.txt
    } -returnCodes error -errorCode DILVEC -result {ngspice printed no number for power_mw_s01}

    test states-3.5 {a header of other states} -body {
        results [folder states_wrong_header.dat]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat: the header is not that of 2 states}

    test states-3.6 {a missing frequency row} -body {
        results [folder states_missing_row.dat]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat: 2 frequencies, 3 expected}

    test states-3.7 {a row too many} -body {
        results [variant {^( 6.4.*)$} "\\1\n\\1"]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat: 4 frequencies, 3 expected}

    test states-3.8 {a wrong frequency} -body {
        results [folder states_wrong_frequency.dat]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*states.dat line 3: frequency 6.060000000000e+10 Hz, 60500000000.0 Hz expected}

    test states-3.9 {a frequency 50 Hz off is inside the relative tolerance of 1e-9, 70 Hz off is not} -body {
        set inside [catch {results [variant {^ 6.050000000000e\+10 } { 60500000050 }]}]
        set outside [catch {results [variant {^ 6.050000000000e\+10 } { 60500000070 }]} message]
        list $inside $outside $message
    } -match glob -result {0 1 {*states.dat line 3: frequency 60500000070 Hz, 60500000000.0 Hz expected}}

    test states-3.10 {a short row} -body {
        results [folder states_short_row.dat]
    } -returnCodes error -errorCode DILVEC -match glob \
      -result {*states.dat line 3: cannot read '6.050000000000e+10 -4.500000000000e-01 3.000000000000e-01 1.500000000000e-01'}

    test states-3.11 {a value that is nan} -body {
        results [folder states_not_number.dat]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat line 3: cannot read '*nan'}

    test states-3.12 {a value that is not a number} -body {
        results [folder states_garbled_number.dat]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat line 3: cannot read '*-5.5000000000e-01e'}

    test states-3.13 {a missing states.dat} -body {
        set folder [file join $scratch cases empty]
        file delete -force $folder
        file mkdir $folder
        results $folder
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat: file not found}

    test states-3.14 {an empty states.dat} -body {
        results [variant {(?n).*} {}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*states.dat: the header is not that of 2 states}

    # COMPOSED NETWORK AGAINST NGSPICE AT TT
    test states-4.1 {three code pairs composed by dilvec against a direct ngspice run over the band} -body {
        set run [composed]
        list [llength [dict get $run frequencies]] [llength [dict get $run simulated]] \
            [misses [dict get $run predicted] [dict get $run simulated] [dict get $run frequencies]]
    } -result {15 3 {}}

    # The prediction of (63, 0) against the simulation of (-20, 46) must show
    test states-4.2 {the comparison catches a prediction of the wrong code pair} -body {
        set run [composed]
        set predicted [dict get $run predicted]
        set swapped [list [lindex $predicted 1] [lindex $predicted 0] [lindex $predicted 2]]
        set lines [misses $swapped [dict get $run simulated] [dict get $run frequencies]]
        llength $lines
    } -result 30

    # THE WHOLE STUDY AT TT
    test states-5.1 {the study prints every figure as corner.name = value} -body {
        set lines [split [string trim [study]] \n]
        set missing {}
        foreach key {phase_states rms_phase_error_deg rms_amplitude_error_db dc_power_mw s21_min_db
                     prediction_error_deg prediction_level_error_db worst_peak_error_deg worst_peak_state
                     worst_peak_ghz predicted_worst_peak_error_deg} {
            if {[llength [lsearch -all -regexp $lines "^tt\\.$key = -?\[0-9\]+(\\.\[0-9\]+)?\$"]] != 1} {
                lappend missing $key
            }
        }
        list $missing [lsearch -inline -regexp $lines {^tt\.phase_states = }] \
            [expr {[slurp [file join [project] build states tt figures.txt]] eq [study]}]
    } -result {{} {tt.phase_states = 32} 1}

    test states-5.2 {the prediction error at tt is within the project's 1.0 deg} -body {
        regexp -line {^tt\.prediction_error_deg = (\S+)$} [study] -> error
        expr {$error <= $prediction_target_deg}
    } -result 1

    # The DC power by hand: VCC times the tail currents of the state with the
    # most tail current, whose base currents come from the bias source at a
    # lower voltage, so the hand value lies a fraction of a percent high.
    test states-5.3 {the DC power of the study against VCC times the largest total tail current} -body {
        regexp -line {^tt\.dc_power_mw = (\S+)$} [study] -> simulated
        set folder [project]
        set design [dilvec::design::load [dilvec::design::default_path $folder]]
        set sizing [dilvec::size::load $folder]
        set codes [dilvec::pair::code_count $design]
        set largest 0.0
        foreach line [split [slurp [file join $folder build states tt codes.txt]] \n] {
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lassign $line - i q
            set total [expr {4 * $dilvec::bench::off_tail_a}]
            foreach code [list $i $q] {
                set total [expr {$total + [dilvec::pair::tail [expr {abs($code)}] $codes [dict get $sizing vga.tail.full_ma]] \
                    - $dilvec::bench::off_tail_a}]
            }
            set largest [expr {max($largest, $total)}]
        }
        set vdd [dict get [dilvec::kit::corner [dilvec::kit::limits [dilvec::size::limits_path $folder]] tt] vdd]
        set hand [expr {$vdd * $largest * 1e3}]
        list [expr {$simulated <= $hand && $simulated > 0.99 * $hand}] [format %.3f $hand] $simulated
    } -match glob -result {1 *}
}
namespace delete ::states_test
