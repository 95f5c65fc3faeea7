namespace eval kit_test {
    namespace import ::tcltest::*
    variable cases [file join $::root tests cases]

    # KIT NAME
    test kit-1.1 {ihp-sg13g2 is accepted} -body {
        dilvec::kit::check ihp-sg13g2
    } -result {}

    test kit-1.2 {any other kit is refused} -body {
        dilvec::kit::check nokit
    } -returnCodes error -errorCode DILVEC \
      -result {kit 'nokit' is not supported, dilvec sizes for ihp-sg13g2 only}

    # The project's targets with the kit line alone replaced
    test kit-1.3 {dilvec size refuses a design for another kit} -setup {
        set other_root [makeDirectory nokit_root]
        file mkdir [file join $other_root design]
        set channel [open [dilvec::design::default_path $::root]]
        set text [regsub -line {^target kit .*$} [read $channel] {target kit nokit}]
        close $channel
        set channel [open [dilvec::design::default_path $other_root] w]
        puts -nonewline $channel $text
        close $channel
    } -body {
        dilvec::size::run $other_root
    } -cleanup {
        removeDirectory nokit_root
    } -returnCodes error -errorCode DILVEC \
      -result {kit 'nokit' is not supported, dilvec sizes for ihp-sg13g2 only}

    test kit-1.4 {the kit root needs PDK_ROOT} -setup {
        set saved $::env(PDK_ROOT)
        unset ::env(PDK_ROOT)
    } -body {
        dilvec::kit::root
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -errorCode DILVEC \
      -result {PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found}

    test kit-1.5 {the kit root must exist} -setup {
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $cases
    } -body {
        dilvec::kit::root
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -returnCodes error -errorCode DILVEC -match glob -result {kit root */tests/cases/ihp-sg13g2 does not exist}

    # CORNERS OF THE LIMITS FILE
    test kit-2.1 {the project's corners, with typ where res, cap or hbt is not given} -body {
        set limits [dilvec::kit::limits [dilvec::size::limits_path $::root]]
        set tt [dilvec::kit::corner $limits tt]
        set hot [dilvec::kit::corner $limits slow_hot]
        list [dict get $limits kit] [dict keys [dict get $limits corners]] \
            [dict get $tt hbt] [dict get $tt temp] [dict get $hot res] [dict get $hot vdd] \
            [dict get $hot params]
    } -result {ihp-sg13g2 {tt slow_hot fast_cold} typ 27 wcs 1.71 {vdd_logic 1.08}}

    test kit-2.2 {an unknown corner} -body {
        dilvec::kit::corner [dilvec::kit::limits [dilvec::size::limits_path $::root]] nominal
    } -returnCodes error -errorCode DILVEC \
      -result {unknown corner 'nominal', known corners are tt, slow_hot, fast_cold}

    test kit-2.3 {dilvec size refuses an unknown corner} -body {
        dilvec::size::run $::root --corner nominal
    } -returnCodes error -errorCode DILVEC -match glob -result {unknown corner 'nominal'*}

    test kit-2.4 {a line that does not parse inside a corner table} -body {
        dilvec::kit::limits [file join $cases limits_garbled_corner.toml]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*limits_garbled_corner.toml line 15: cannot read 'temp 85' in a \[\[corner\]\] table}

    test kit-2.5 {a corner without its temperature} -body {
        dilvec::kit::limits [file join $cases limits_missing_temp.toml]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*limits_missing_temp.toml line 3: \[\[corner\]\] table without temp}

    test kit-2.6 {a key given twice in one corner} -body {
        dilvec::kit::limits [file join $cases limits_duplicate_key.toml]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*limits_duplicate_key.toml line 7: key vdd is given twice in one \[\[corner\]\] table}

    test kit-2.7 {an hbt corner that the kit does not have} -body {
        dilvec::kit::limits [file join $cases limits_bad_hbt.toml]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*limits_bad_hbt.toml: corner tt has hbt = slow, not typ, wcs or bcs}

    # SPICE EXPRESSIONS
    test kit-3.1 {ngspice arithmetic, with integers divided as reals} -body {
        dilvec::kit::evaluate {7.13E+00*(4/Nx)**1*vbic_re} {nx 3 vbic_re 1.27}
    } -result [expr {7.13 * 4.0 / 3.0 * 1.27}]

    test kit-3.2 {a name that is not defined is an error} -body {
        dilvec::kit::evaluate {2.08E-13*vbic_tf} {}
    } -returnCodes error -errorCode DILVEC -result {cannot evaluate '2.08E-13*vbic_tf': vbic_tf is not defined}

    test kit-3.3 {a unit suffix is refused rather than guessed} -body {
        dilvec::kit::evaluate {55m} {}
    } -returnCodes error -errorCode DILVEC -result {cannot evaluate '55m': m is not defined}

    test kit-3.4 {the kit's minimum sizes and grid} -body {
        dilvec::kit::rules [dilvec::kit::root]
    } -result {grid 0.005 rppd_min_w_um 0.50 rppd_min_l_um 0.50 cmim_min_um 1.14}
}
namespace delete kit_test
