namespace eval design_test {
    namespace import ::tcltest::*
    variable cases [file join $::root tests cases]

    test design-1.1 {the project's targets load with their types} -body {
        set targets [dilvec::design::load [dilvec::design::default_path $::root]]
        list [dict get $targets kit] [dict get $targets dac_full_scale_ma] [dict get $targets nx_max]
    } -result {ihp-sg13g2 4.0 4}


    test design-1.3 {a Tcl syntax error names the file and the line} -body {
        dilvec::design::load [file join $cases design_unbalanced.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*design_unbalanced.tcl line 2: cannot read 'target vcc_v             ?1.8' (missing close-brace)}

    test design-1.4 {a non-number where a number is due} -body {
        dilvec::design::load [file join $cases design_not_number.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*design_not_number.tcl: target vcc_v must be a number, got '1.8V'}

    test design-1.5 {an unknown key} -body {
        dilvec::design::load [file join $cases design_unknown_key.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*design_unknown_key.tcl: target vcc is not a known target}

    test design-1.6 {a duplicated key} -body {
        dilvec::design::load [file join $cases design_duplicate_key.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*design_duplicate_key.tcl: target vcc_v is given twice}

    test design-1.7 {commands other than target do not exist in the targets file} -body {
        dilvec::design::load [file join $cases design_command.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*design_command.tcl line 2: cannot read * (invalid command name "expr")}

    # RANGES AND RELATIONS
    # A copy of the project's targets with one line replaced
    proc variant {pattern replacement} {
        set channel [open [dilvec::design::default_path $::root]]
        set text [read $channel]
        close $channel
        set text [regsub -line $pattern $text $replacement]
        return [makeFile $text variant.tcl]
    }

    test design-2.0 {a missing key names the file and the key} -body {
        dilvec::design::load [variant {^target dac_full_scale_ma .*$} {}]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*variant.tcl: target dac_full_scale_ma is missing}

    test design-2.1 {the top of a range is accepted} -body {
        dict get [dilvec::design::load [variant {^target vcc_v .*$} {target vcc_v 3.6}]] vcc_v
    } -result 3.6

    test design-2.2 {just past the top of a range is refused} -body {
        dilvec::design::load [variant {^target vcc_v .*$} {target vcc_v 3.61}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*variant.tcl: target vcc_v = 3.61 lies outside 1.0 to 3.6}

    test design-2.3 {just under the bottom of a range is refused} -body {
        dilvec::design::load [variant {^target nx_min .*$} {target nx_min 0}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*variant.tcl: target nx_min = 0 lies outside 1 to 10}

    test design-2.4 {an emitter range given upside down} -body {
        dilvec::design::load [variant {^target nx_min .*$} {target nx_min 5}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*variant.tcl: target nx_min = 5 exceeds nx_max = 4}

    test design-2.5 {a centre frequency outside the band} -body {
        dilvec::design::load [variant {^target f_center_ghz .*$} {target f_center_ghz 64}]
    } -returnCodes error -errorCode DILVEC -match glob -result {*f_center_ghz = 64.0 must lie between f_low_ghz and f_high_ghz}

    test design-1.8 {an absent file} -body {
        dilvec::design::load [file join $cases no_such_design.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*no_such_design.tcl: design file not found}
    removeFile variant.tcl
}
namespace delete design_test
