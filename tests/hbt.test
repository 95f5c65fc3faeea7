namespace eval hbt_test {
    namespace import ::tcltest::*
    variable cases [file join $::root tests cases]
    variable pi [expr {acos(-1.0)}]

    # True when value lies within a relative tolerance of the hand value
    proc near {value hand {tolerance 1e-4}} {
        return [expr {abs($value - $hand) <= $tolerance * abs($hand)}]
    }

    # HAND EQUATIONS AT ONE POINT
    # Ic = 1 mA per device, 27 C, re of Nx = 3 at typ.
    # VT = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.864926 mV
    # gm = 1 mA / 25.864926 mV = 38.662396 mS
    # re = 7.13 x 4/3 = 9.506667 ohm, gm re = 0.367551
    # gm_eff = 38.662396 / 1.367551 = 28.271275 mS
    # Cbe = Cje + tf gm = 6.359071 fF + 0.208 ps x 38.662396 mS = 14.400777 fF
    test hbt-1.1 {thermal voltage at 27 C} -body {
        near [dilvec::hbt::thermal_voltage 300.15] 25.864926e-3
    } -result 1

    test hbt-1.2 {gm = Ic/VT} -body {
        near [dilvec::hbt::gm 1e-3 300.15] 38.662396e-3
    } -result 1

    test hbt-1.3 {gm/(1 + gm re) of a degenerated device} -body {
        near [dilvec::hbt::gm_eff [dilvec::hbt::gm 1e-3 300.15] 9.506667] 28.271275e-3
    } -result 1

    test hbt-1.4 {a pair with a 2 mA tail has gm of 1 mA per device} -body {
        near [dilvec::hbt::pair_gm_eff 2e-3 9.506667 300.15] 28.271275e-3
    } -result 1

    test hbt-1.5 {the tolerance rejects a doubled gm} -body {
        near [dilvec::hbt::gm_eff [expr {2.0 * [dilvec::hbt::gm 1e-3 300.15]}] 9.506667] 28.271275e-3
    } -result 0

    test hbt-1.6 {the tolerance rejects the tail current taken as Ic} -body {
        near [dilvec::hbt::pair_gm_eff 4e-3 9.506667 300.15] 28.271275e-3
    } -result 0

    test hbt-1.7 {Cbe = Cje + tf gm} -body {
        near [dilvec::hbt::cbe 6.359071e-15 2.08e-13 38.662396e-3] 14.400777e-15
    } -result 1

    test hbt-1.8 {the tolerance rejects a doubled tf} -body {
        near [dilvec::hbt::cbe 6.359071e-15 4.16e-13 38.662396e-3] 14.400777e-15
    } -result 0

    # re(T) = 9.506667 x (358.15/300.15)^-0.42 = 8.826796 ohm
    test hbt-1.9 {VBIC temperature law of re} -body {
        near [dilvec::hbt::resistance_at 9.506667 -0.42 358.15 27] 8.826796
    } -result 1

    # KIT MODEL CARD
    test hbt-2.1 {re, rbx, rbi and cje of Nx = 3 at typ} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root typ] 3 27]
        # re = 7.13 x 4/3, rbx = 6.93 x (4/3)^0.95, rbi = 22 x (4/3)^0.95,
        # cje = 8.418 fF x 0.75^0.975 = 8.418 fF x 0.755413
        list [near [dict get $device re] 9.506667] [near [dict get $device rbx] 9.108042] \
            [near [dict get $device rbi] 28.914420] [near [dict get $device cje] 6.359071e-15]
    } -result {1 1 1 1}

    test hbt-2.2 {re of Nx = 2 and tf at 85 C at wcs} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root wcs] 2 85]
        # re = 7.13 x 4/2 x 1.27 = 18.1102 ohm
        # tf = 0.208 ps x 1.11 x (358/300)^0.7 = 0.208 ps x 1.11 x 1.131705 = 0.2612881 ps
        list [near [dict get $device re] 18.1102] [near [dict get $device tf] 2.612881e-13]
    } -result {1 1}

    test hbt-2.3 {the corner multipliers of hbt_bcs} -body {
        dict get [dilvec::hbt::multipliers [dilvec::kit::root] bcs] vbic_re
    } -result 0.73

    test hbt-2.4 {a missing model file is an error} -body {
        dilvec::hbt::card $cases
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*libs.tech/ngspice/models/sg13g2_hbt_mod.lib: file not found}

    test hbt-2.5 {a missing corner section is an error} -body {
        dilvec::hbt::multipliers [dilvec::kit::root] nominal
    } -returnCodes error -errorCode DILVEC -match glob -result {*cornerHBT.lib: no complete section hbt_nominal}

    # SMALL-SIGNAL HYBRID-PI
    # A device reduced to gm = 40 mS, re = 10 ohm and Cbe = 20 fF, with the
    # other resistances at 1 micro-ohm and the other capacitances at zero
    # (the collector-substrate junction at 1e-24 F, in series with the substrate):
    # y21 = gm / (1 + (gm + j w Cbe) re). At 60 GHz j w Cbe = j 7.539822 mS,
    # so y21 = 40 mS / (1.4 + j 0.0753982) = 28.48862 - j 1.534290 mS.
    proc bare {} {
        return [dict create gm 0.04 re 10.0 rbx 1e-6 rbi 1e-6 rcx 1e-6 rci 1e-6 \
            cbe 20e-15 cbc 0.0 cbcx 0.0 cbco 0.0 cbeo 0.0 ccs 1e-24 rsub 1e12 csub 0.0]
    }

    test hbt-3.1 {y21 of the reduced device at 60 GHz} -body {
        lassign [lindex [dilvec::hbt::two_port [bare] [expr {2.0 * $pi * 60e9}]] 2] real imaginary
        list [near $real 28.48862e-3] [near $imaginary -1.534290e-3]
    } -result {1 1}

    test hbt-3.2 {the tolerance rejects a doubled Cbe} -body {
        set device [dict replace [bare] cbe 40e-15]
        lassign [lindex [dilvec::hbt::two_port $device [expr {2.0 * $pi * 60e9}]] 2] real imaginary
        near $imaginary -1.534290e-3
    } -result 0

    test hbt-3.3 {the path transconductance falls to gm/(1 + gm re) at low frequency} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root typ] 3 27]
        set on [dilvec::hbt::operating_point $device 1e-3 27 1.45 1.8]
        set off [dilvec::hbt::off_point $device 27 1.45 1.8]
        lassign [dilvec::hbt::path_gm $on $off [expr {2.0 * $pi * 1e6}] 50.0] real
        near $real [dilvec::hbt::gm_eff [dict get $on gm] [dict get $on re]] 1e-3
    } -result 1

    test hbt-3.4 {a pair and its twin, both off, cancel their feedthrough} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root typ] 3 27]
        set off [dilvec::hbt::off_point $device 27 1.45 1.8]
        dilvec::vector::magnitude [dilvec::hbt::path_gm $off $off [expr {2.0 * $pi * 60e9}] 50.0]
    } -result 0.0

    # OPERATING POINT
    # ngspice 45 with the kit's card, one npn13G2 Nx = 3 with Ic = 1 mA,
    # base at 1.45 V, collector at 1.8 V, 27 C, self-heating on, reports
    # gm = 33.348 mS, cbe = 15.084 fF and vbe = 0.81794 V at its op point.
    test hbt-4.1 {device temperature rises by rth Ic VCE} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root typ] 3 27]
        set point [dilvec::hbt::operating_point $device 1e-3 27 1.45 1.8]
        near [dict get $point temperature] \
            [expr {300.15 + [dict get $device rth] * 1e-3 * [dict get $point vce]}] 1e-9
    } -result 1

    test hbt-4.2 {VBIC gm, Cbe and Vbei against the ngspice operating point} -body {
        set kit_root [dilvec::kit::root]
        set device [dilvec::hbt::device [dilvec::hbt::card $kit_root] [dilvec::hbt::multipliers $kit_root typ] 3 27]
        set point [dilvec::hbt::operating_point $device 1e-3 27 1.45 1.8]
        list [near [dict get $point gm] 33.348e-3 5e-3] [near [dict get $point cbe] 15.084e-15 5e-3] \
            [near [dict get $point vbei] 0.81794 1e-3]
    } -result {1 1 1}
}
namespace delete hbt_test
