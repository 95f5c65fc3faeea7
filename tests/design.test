namespace eval design_test {
    namespace import ::tcltest::*
    variable cases [file join $::root tests cases]

    test design-1.1 {the project's targets load with their types} -body {
        set targets [dilvec::design::load [dilvec::design::default_path $::root]]
        list [dict get $targets kit] [dict get $targets dac_full_scale_ma] [dict get $targets nx_max]
    } -result {ihp-sg13g2 4.0 4}

    test design-1.2 {a missing key names the file and the key} -body {
        dilvec::design::load [file join $cases design_missing_key.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*tests/cases/design_missing_key.tcl: target dac_full_scale_ma is missing}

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

    test design-1.8 {an absent file} -body {
        dilvec::design::load [file join $cases no_such_design.tcl]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*no_such_design.tcl: design file not found}
}
namespace delete design_test
