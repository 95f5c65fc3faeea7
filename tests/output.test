namespace eval output_test {
    namespace import ::tcltest::*
    variable pi [expr {acos(-1.0)}]

    proc near {value hand {tolerance 1e-4}} {
        return [expr {abs($value - $hand) <= $tolerance * abs($hand)}]
    }

    proc rules {} {
        return {grid 0.005 rppd_min_w_um 0.50 rppd_min_l_um 0.50 cmim_min_um 1.14}
    }

    # RPPD
    # R = 260 ohm x 2 um / (1 + 0.006 + 0.006) um + 2 x 35 ohm um / 1 um
    #   = 513.834 + 70 = 583.834 ohm, as ngspice gives at 60 GHz for w 1 l 2
    test output-1.1 {rppd resistance at typ} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] typ]
        near [dict get [dilvec::output::rppd $model 1.0 2.0] ohm] 583.834
    } -result 1

    test output-1.2 {the tolerance rejects a doubled sheet resistance} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] typ]
        dict set model corner rsh_rppd 520.0
        near [dict get [dilvec::output::rppd $model 1.0 2.0] ohm] 583.834
    } -result 0

    test output-1.3 {length for a resistance, on the grid} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] typ]
        dilvec::output::rppd_length $model 1.0 583.834 [rules]
    } -result 2.0

    test output-1.4 {a resistance too small for the minimum length is an error} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] typ]
        dilvec::output::rppd_length $model 1.0 150.0 [rules]
    } -returnCodes error -errorCode DILVEC -match glob -result {rppd of 150.0 ohm at width 1 um needs a length below*}

    test output-1.5 {a width off the grid is an error} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] typ]
        dilvec::output::rppd_length $model 1.003 583.834 [rules]
    } -returnCodes error -errorCode DILVEC -result {rppd width 1.003 um is off the 0.005 um grid}

    test output-1.6 {sheet resistance of the wcs corner} -body {
        set model [dilvec::output::rppd_model [dilvec::kit::root] wcs]
        # 286 ohm x 2/1.012 + 70 ohm
        near [dict get [dilvec::output::rppd $model 1.0 2.0] ohm] 635.217
    } -result 1

    # CAP_CMIM
    # C = 1.5 fF/um^2 x 25 um^2 + 0.04 fF/um x 20 um = 38.3 fF, as ngspice gives
    test output-2.1 {cap_cmim of 5 by 5 um at typ} -body {
        near [dilvec::output::cmim [dilvec::output::cmim_model [dilvec::kit::root] typ] 5.0 5.0] 38.3e-15
    } -result 1

    test output-2.2 {square side for a capacitance} -body {
        dilvec::output::cmim_side [dilvec::output::cmim_model [dilvec::kit::root] typ] 38.3e-15 [rules]
    } -result 5.0

    test output-2.3 {a capacitance below the minimum size is an error} -body {
        dilvec::output::cmim_side [dilvec::output::cmim_model [dilvec::kit::root] typ] 1e-15 [rules]
    } -returnCodes error -errorCode DILVEC -match glob -result {cap_cmim of 1.00 fF needs a side below*}

    test output-2.4 {area capacitance of the bcs corner} -body {
        dict get [dilvec::output::cmim_model [dilvec::kit::root] bcs] area_f
    } -result [expr {0.9 * 1.5e-15}]

    # TANK
    # With 30 fF of collectors, Q 2.5 and 50 ohm: the node is resonant at
    # 60 GHz, its conductance gives Q, and the load looks back into 50 ohm.
    proc sized {} {
        variable pi
        set omega [expr {2.0 * $pi * 60e9}]
        set collectors [list 0.0 [expr {$omega * 30e-15}]]
        set tank [dilvec::output::tank $omega $collectors 0.0 2.5 50.0 15.0 [expr {2.0 * $pi * 150e9}]]
        set node [dilvec::output::node $omega $collectors 0.0 $tank 50.0]
        return [list $omega $collectors $tank $node]
    }

    test output-3.1 {resonance and loaded Q at the centre frequency} -body {
        lassign [sized] omega collectors tank node
        lassign [dict get $node admittance] conductance susceptance
        list [expr {abs($susceptance) < 1e-9}] \
            [near [expr {$omega * [dict get $tank total_c] / $conductance}] 2.5 1e-6]
    } -result {1 1}

    test output-3.2 {the load looks back into a matched 50 ohm} -body {
        lassign [sized] omega collectors tank node
        set branch [dilvec::vector::inverse [list 50.0 [expr {-1.0 / ($omega * [dict get $tank series_c])}]]]
        set rest [dilvec::vector::subtract [dict get $node admittance] $branch]
        set back [dilvec::vector::add [dilvec::vector::inverse $rest] \
            [list 0.0 [expr {-1.0 / ($omega * [dict get $tank series_c])}]]]
        lassign $back real imaginary
        list [near $real 50.0 1e-6] [expr {abs($imaginary) < 1e-3}]
    } -result {1 1}

    test output-3.3 {the inductor's own capacitance puts its resonance at 150 GHz} -body {
        lassign [sized] omega collectors tank node
        near [expr {1.0 / (2.0 * $pi * sqrt([dict get $tank inductance] * [dict get $tank parasitic_c]))}] 150e9 1e-9
    } -result 1

    test output-3.4 {a loaded Q too high to match the load is an error} -body {
        set omega [expr {2.0 * $pi * 60e9}]
        dilvec::output::tank $omega [list 0.0 [expr {$omega * 30e-15}]] 0.0 20.0 50.0 15.0 [expr {2.0 * $pi * 150e9}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*no shunt rppd is left}
}
namespace delete output_test
