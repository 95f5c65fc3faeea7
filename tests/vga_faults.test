source [file join [file dirname [file normalize [info script]]] vga_faults.tcl]

namespace eval ::vga_faults_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build tests vga_faults]
    variable tt {hbt typ res typ cap typ vdd 1.8 temp 27}

    # HELPERS

    proc failure {script} {
        set failed [catch {uplevel 1 $script} message options]
        return [list $failed [dict get $options -errorcode] $message]
    }

    proc cell {} {
        variable cases
        dilvec::read_text [file join $cases vga_bench_cell.spice]
    }

    proc instance {text device} {
        lsearch -inline -regexp [split $text \n] "^$device "
    }

    proc case {device operation first second {equivalent 0}} {
        dict create line 1 device $device operation $operation first $first second $second equivalent $equivalent
    }

    variable sample_rows {
        {name low figure gain_db min -1 max 1}
        {name high figure phase_deg max 2}
    }

    # CASES

    test vga_faults-1.1 {the twelve cases read, two of them equivalent} -body {
        variable cases
        set read [vga_faults::cases [file join $cases vga_faults.txt]]
        list [llength $read] [lmap case $read {expr {[dict get $case equivalent] ? [dict get $case device] : [continue]}}]
    } -result {12 {XRLN XCON}}

    test vga_faults-1.2 {a garbled case line fails with its line number} -body {
        variable cases
        failure {vga_faults::cases [file join $cases vga_faults_garbled.txt]}
    } -match glob -result {1 DILVEC {*vga_faults_garbled.txt line 2: cannot read 'XQQX2  exchange 1'}}

    test vga_faults-1.3 {an unknown change fails} -body {
        variable cases
        failure {vga_faults::cases [file join $cases vga_faults_unknown_change.txt]}
    } -match glob -result {1 DILVEC {*line 1: unknown change 'shorten'*}}

    test vga_faults-1.4 {a device that the netlist does not hold fails} -body {
        variable cases
        set read [vga_faults::cases [file join $cases vga_faults_unknown_device.txt]]
        failure {vga_faults::apply [cell] [lindex $read 1]}
    } -result {1 DILVEC {unknown device XQZZ9, it is not in the vga netlist}}

    test vga_faults-1.5 {every device of the twelve cases is in the committed netlist} -body {
        variable cases
        variable root
        set text [dilvec::read_text [file join $root netlist vga.spice]]
        lmap case [vga_faults::cases [file join $cases vga_faults.txt]] {
            lindex [vga_faults::apply $text $case] 1
        }
    } -result {{Nx halved} {terminals 1 and 2 exchanged} {Nx doubled} {w halved} {Nx halved}\
        {collector and base exchanged} {terminals 1 and 2 exchanged} {Nx doubled}\
        {collector and base exchanged} {Nx halved} {w doubled} {base and emitter exchanged}}

    # NETLIST CHANGES

    test vga_faults-2.1 {a scaled parameter changes on that device alone} -body {
        lassign [vga_faults::apply [cell] [case XQQS2 scale Nx 0.5]] text fault
        list [instance $text XQQS2] [instance $text XQQS1] $fault
    } -result {{XQQS2 LOADN QN TAIL_QS VSS npn13G2 Nx=1} {XQQS1 LOADP QP TAIL_QS VSS npn13G2 Nx=2} {Nx halved}}

    test vga_faults-2.2 {an exchange swaps two terminals of the device} -body {
        lassign [vga_faults::apply [cell] [case XQIX1 exchange 2 3]] text fault
        list [instance $text XQIX1] $fault
    } -result {{XQIX1 LOADN TAIL_IX IP VSS npn13G2 Nx=2} {base and emitter exchanged}}

    test vga_faults-2.3 {a width scales as a number} -body {
        lassign [vga_faults::apply [cell] [case XCON scale w 2]] text
        instance $text XCON
    } -result {XCON OUTN LOADN cap_cmim w=8.15e-06 l=4.075e-6 m=1}

    test vga_faults-2.4 {a parameter that the device does not have fails} -body {
        failure {vga_faults::apply [cell] [case XCON scale Nx 2]}
    } -result {1 DILVEC {device XCON has no parameter Nx}}

    test vga_faults-2.5 {a terminal past the device's own fails} -body {
        failure {vga_faults::apply [cell] [case XCON exchange 1 3]}
    } -result {1 DILVEC {device XCON has 2 terminals, no terminal 3}}

    test vga_faults-2.6 {the wiring goes on both collector nodes inside the cell} -body {
        set lines [split [vga_faults::wired [cell] 21.92e-15] \n]
        lrange $lines end-3 end
    } -result {{Cwiring_p LOADP VSS 21.92f} {Cwiring_n LOADN VSS 21.92f} .ends {}}

    test vga_faults-2.7 {a netlist without .ends fails} -body {
        failure {vga_faults::wired "XR1 a b rppd" 1e-15}
    } -result {1 DILVEC {the vga netlist has no .ends line}}

    # ROWS

    test vga_faults-3.1 {only the rows of cell vga are read, with their limits} -body {
        variable cases
        vga_faults::rows [file join $cases vga_faults_rows.toml]
    } -result {{name vga_ratio_ix figure ratio_ix_db min -0.25 max 0.25} {name vga_twin_i figure twin_i_deg max 1.0}}

    test vga_faults-3.2 {a line of a row that does not parse fails} -body {
        variable cases
        failure {vga_faults::rows [file join $cases vga_faults_rows_garbled.toml]}
    } -match glob -result {1 DILVEC {*line 4: cannot read 'max 1.0' in a \[\[spec\]\] table}}

    test vga_faults-3.3 {a row without a limit fails} -body {
        variable cases
        failure {vga_faults::rows [file join $cases vga_faults_rows_no_limit.toml]}
    } -match glob -result {1 DILVEC {*line 1: row vga_twin_i has no limit}}

    test vga_faults-3.4 {a vga row that signoff judges in its own way fails} -body {
        variable cases
        failure {vga_faults::rows [file join $cases vga_faults_rows_stretch.toml]}
    } -match glob -result {1 DILVEC {*line 5: a vga row with stretch is not judged here}}

    test vga_faults-3.5 {the project's vga rows are read, the new ones among them} -body {
        variable root
        set project_rows [vga_faults::rows [file join $root signoff phase_shifter.toml]]
        set names [lmap row $project_rows {dict get $row name}]
        expr {[llength $names] >= 8 && "vga_twin_q" in $names && "vga_balance_phase" in $names}
    } -result 1

    # JUDGEMENT

    test vga_faults-4.1 {values inside the limits pass, and at a limit too} -body {
        variable sample_rows
        vga_faults::judge $sample_rows {gain_db {0.5 1} phase_deg 2}
    } -result {}

    test vga_faults-4.2 {a max just below the value fails its row} -body {
        vga_faults::judge {{name high figure phase_deg max 1.9999}} {phase_deg 2}
    } -result high

    test vga_faults-4.3 {a min just above the value fails its row} -body {
        vga_faults::judge {{name low figure gain_db min -0.9999 max 1}} {gain_db -1}
    } -result low

    test vga_faults-4.4 {a value printed twice is judged both times} -body {
        variable sample_rows
        vga_faults::judge $sample_rows {gain_db {0.5 1.5} phase_deg 0}
    } -result low

    test vga_faults-4.5 {a negative value never meets a lone max} -body {
        variable sample_rows
        vga_faults::judge $sample_rows {gain_db 0 phase_deg -0.1}
    } -result high

    test vga_faults-4.6 {a missing figure fails and never passes} -body {
        variable sample_rows
        failure {vga_faults::judge $sample_rows {gain_db 0}}
    } -result {1 DILVEC {figure phase_deg of row high was not printed}}

    test vga_faults-4.7 {a figure that is not a number fails} -body {
        variable sample_rows
        failure {vga_faults::judge $sample_rows {gain_db nan phase_deg 0}}
    } -result {1 DILVEC {figure gain_db of row low is nan, not a number}}

    # VERDICTS

    test vga_faults-5.1 {a failed run is reported as failed even where its values would fail a row} -body {
        variable sample_rows
        vga_faults::verdict $sample_rows {failed {ngspice failed at case01: Error: singular matrix}} 0
    } -result {failed {run failed: ngspice failed at case01: Error: singular matrix}}

    test vga_faults-5.2 {a missing figure makes the run failed, not caught} -body {
        variable sample_rows
        vga_faults::verdict $sample_rows {ok {gain_db 9}} 0
    } -result {failed {run failed: figure phase_deg of row high was not printed}}

    test vga_faults-5.3 {caught, miss and equivalent} -body {
        variable sample_rows
        list [vga_faults::verdict $sample_rows {ok {gain_db 9 phase_deg 3}} 0] \
            [vga_faults::verdict $sample_rows {ok {gain_db 0 phase_deg 0}} 0] \
            [vga_faults::verdict $sample_rows {ok {gain_db 0 phase_deg 0}} 1]
    } -result {{caught {caught by low, high}} {miss {passes, a miss}} {equivalent {passes (equivalent)}}}

    # RUNS

    test vga_faults-6.1 {a netlist that ngspice cannot run comes back failed} -body {
        variable root
        variable scratch
        variable tt
        set template [dilvec::read_text [file join $root benches vga.sp]]
        lassign [vga_faults::simulate [file join $scratch broken] $template ".subckt other a b\n.ends\n" $tt] status reason
        list $status [string match "ngspice failed at broken:*" $reason]
    } -result {failed 1}

    test vga_faults-6.2 {the deck takes the netlist's own path and the corner} -body {
        variable root
        set template [dilvec::read_text [file join $root benches vga.sp]]
        set deck [vga_faults::deck $template /some/folder/vga.spice {hbt wcs res wcs cap wcs vdd 1.71 temp 85}]
        list [regexp -all -line {^\.include /some/folder/vga\.spice$} $deck] [regexp -all -line {^\.lib cornerHBT\.lib hbt_wcs$} $deck] \
            [regexp -all -line {^\.param vdd=1\.71$} $deck] [regexp -all -line {^\.temp 85$} $deck] [regexp -all -line {netlist/vga} $deck]
    } -result {1 1 1 1 0}

    test vga_faults-6.3 {a deck without the cell's include fails} -body {
        variable tt
        failure {vga_faults::deck "title\n.param vdd=1.8\n" /some/vga.spice $tt}
    } -result {1 DILVEC {the vga bench has no single line '.include ../netlist/vga.spice'}}
}

namespace delete ::vga_faults_test
