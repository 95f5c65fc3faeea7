namespace eval dilvec::bench {
    variable gain_codes {8 16 32 48 63}
    variable transconductance_codes {32 63}

    # Each pair alone at one code, with I and Q driven alike
    variable pairs {is ix qs qx}
    variable pair_code 63

    # The self-heating pole of npn13G2 (rth times cth near 5 ns) lies near 30 MHz,
    # so the transconductance is read at 1 GHz, where the junction temperature no
    # longer follows the signal and the capacitances are still negligible.
    variable transconductance_hz 1e9

    # An off pair carries about the leakage of an open quadrant switch, which keeps
    # its emitter node defined without adding a measurable transconductance.
    variable off_tail_a 1e-9

    # Sweep for the centre of the collector tank
    variable sweep_low_ghz 40
    variable sweep_high_ghz 80
    variable sweep_step_ghz 0.25
}

proc dilvec::bench::run {root args} {
    set out [file join $root benches]
    while {[llength $args] > 0} {
        set args [lassign $args option]
        if {$option ne "--out" || [llength $args] == 0} {
            dilvec::fail "usage: dilvec benches ?--out DIR?"
        }
        set args [lassign $args out]
    }

    set design [dilvec::design::load [dilvec::design::default_path $root]]
    set sizing [dilvec::size::load $root]
    set emitter [EmitterResistance [dict get $sizing vga.nx]]

    file mkdir $out
    dilvec::write_text [file join $out vga.sp] [vga $design $sizing $emitter]
}

# BENCHES THAT SIGNOFF RUNS
proc dilvec::bench::command {root args} {
    set cell [lindex $args 0]
    switch -- $cell {
        polyphase {dilvec::quadrature::run $root {*}$args}
        dac {dilvec::dac::run $root {*}$args}
        reference {dilvec::reference::run $root {*}$args}
        stress {dilvec::stress::run $root {*}$args}
        default {dilvec::fail "usage: dilvec bench polyphase|dac|reference|stress ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?"}
    }
}

# Inputs of such a bench: its options, each from the command line or else
# from the variable that signoff sets, with the folder and both files made
# absolute, and the design targets, the sizing and the corner. The arguments
# begin with the bench's name.
proc dilvec::bench::Inputs {root bench arguments} {
    set usage "usage: dilvec bench $bench ?--corner NAME? ?--out DIR? ?--header FILE? ?--netlist FILE?"
    set arguments [lassign $arguments name]
    if {$name ne $bench} {
        dilvec::fail $usage
    }
    set names {--corner SIGNOFF_CORNER --out SIGNOFF_DIR --header SIGNOFF_HEADER --netlist SIGNOFF_NETLIST}
    set options [dict create]
    foreach {option variable} $names {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set options $option $::env($variable)
        }
    }
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $names $option] || [llength $arguments] == 0} {
            dilvec::fail $usage
        }
        set arguments [lassign $arguments value]
        dict set options $option $value
    }
    foreach {option variable} $names {
        if {![dict exists $options $option]} {
            dilvec::fail "no $option and no $variable: $usage"
        }
    }
    dict set options --out [file normalize [dict get $options --out]]
    foreach option {--header --netlist} {
        set path [file normalize [dict get $options $option]]
        if {![file readable $path]} {
            dilvec::fail "[dilvec::design::shown $path]: file not found"
        }
        dict set options $option $path
    }

    set design [dilvec::design::load [dilvec::design::default_path $root]]
    dilvec::kit::check [dict get $design kit]
    set limits [dilvec::kit::limits [dilvec::size::limits_path $root]]
    return [dict create out [dict get $options --out] header [dict get $options --header] \
        netlist [dict get $options --netlist] design $design sizing [dilvec::size::load $root] \
        corner [dilvec::kit::corner $limits [dict get $options --corner]]]
}

# KIT MODEL CARD
# The emitter resistance of npn13G2 from the kit's model card: its expression
# in Nx and vbic_re, its temperature exponent xre and tnom. vbic_re stays
# symbolic in the deck, so that each corner's library sets it.
proc dilvec::bench::EmitterResistance {nx} {
    set card [dilvec::hbt::card [dilvec::kit::root]]
    set model [dict get $card model]
    if {![regexp -nocase {\mvbic_re\M} [dict get $model re]]} {
        dilvec::fail "[dict get $card file]: the npn13G2 re does not scale with vbic_re"
    }
    return [dict create \
        ohm [regsub -all -nocase {\mnx\M} [dict get $model re] $nx] \
        exponent [dict get $model xre] \
        tnom_c [dict get $model tnom]]
}

# DECK
# The stated model of the external shunt inductor, with its values in the
# parameters lshunt, lshunt_rs and lshunt_cp
proc dilvec::bench::ShuntInductor {design} {
    return [list "* EXTERNAL SHUNT INDUCTOR" \
        "* L with a Q of [Number [dict get $design inductor_q]] at [Number [dict get $design f_center_ghz]] GHz\
in a series resistor, and a shunt capacitance for self-resonance at [Number [dict get $design inductor_srf_ghz]] GHz" \
        ".subckt shunt_inductor load supply" \
        "Lseries load middle {lshunt}" \
        "Rseries middle supply {lshunt_rs}" \
        "Cshunt load supply {lshunt_cp}" \
        ".ends shunt_inductor"]
}

# The values of the inductor model from the sizing
proc dilvec::bench::InductorParams {sizing} {
    return ".param lshunt=[Number [dict get $sizing vga.lshunt.ph]]p\
        lshunt_rs=[Number [dict get $sizing vga.lshunt.rs_ohm]]\
        lshunt_cp=[Number [dict get $sizing vga.lshunt.cp_ff]]f"
}

proc dilvec::bench::Number {value} {
    return [format %.6g $value]
}

# Points, start and stop of a linear sweep with both ends
proc dilvec::bench::Sweep {low_ghz high_ghz step_ghz} {
    set points [expr {round(($high_ghz - $low_ghz) / $step_ghz) + 1}]
    return "$points [Number [expr {$low_ghz * 1e9}]] [Number [expr {$high_ghz * 1e9}]]"
}

proc dilvec::bench::Tail {sizing code full_code} {
    return [expr {double($code) / $full_code * [dict get $sizing vga.tail.full_ma] * 1e-3}]
}

proc dilvec::bench::vga {design sizing emitter} {
    variable gain_codes
    variable transconductance_codes
    variable transconductance_hz
    variable off_tail_a
    variable sweep_low_ghz
    variable sweep_high_ghz
    variable sweep_step_ghz
    variable pairs
    variable pair_code

    set full_code [expr {(1 << [dict get $design dac_bits]) - 1}]
    foreach code [concat $gain_codes $transconductance_codes $pair_code] {
        if {$code > $full_code} {
            dilvec::fail "the vga bench asks for code $code, above the full code $full_code of a [dict get $design dac_bits]-bit DAC"
        }
    }
    set source_ohm [Number [dict get $design source_ohm]]
    set load_ohm [Number [dict get $design load_ohm]]
    set center_hz [Number [expr {[dict get $design f_center_ghz] * 1e9}]]
    set nx [dict get $sizing vga.nx]

    set lines {}
    lappend lines "vga bench"
    lappend lines "* generated by bin/dilvec benches from design/phase_shifter.tcl"
    lappend lines ""
    lappend lines "* KIT AND CELL FOR A RUN BY HAND AT TT"
    lappend lines "* signoff drops the .lib and .include lines, brings the corner's models and the cell,"
    lappend lines "* and sets the corner's temperature and vdd after this deck."
    lappend lines ".lib cornerHBT.lib hbt_typ"
    lappend lines ".lib cornerRES.lib res_typ"
    lappend lines ".lib cornerCAP.lib cap_typ"
    lappend lines ".include ../netlist/vga.spice"
    lappend lines ".param vdd=[Number [dict get $design vcc_v]]"
    lappend lines ""

    lappend lines "* SIZING"
    lappend lines ".param base_bias=[Number [dict get $sizing vga.base_bias_v]]"
    lappend lines [InductorParams $sizing]
    set tails {}
    foreach code [lsort -integer -unique [concat $gain_codes $transconductance_codes $pair_code]] {
        lappend tails [format "tail_c%02d=%s" $code [Number [Tail $sizing $code $full_code]]]
    }
    lappend lines ".param [join $tails]"
    lappend lines "* An off pair carries about the leakage of an open quadrant switch."
    lappend lines ".param tail_off=[Number $off_tail_a]"
    lappend lines ""

    lappend lines {*}[ShuntInductor $design] ""

    lappend lines "* SUPPLY AND BASE BIAS"
    lappend lines "Vcc vcc 0 {vdd}"
    lappend lines "Vbias bias 0 {base_bias}"
    lappend lines ""

    lappend lines "* HAND VALUE"
    lappend lines "* gm/(1 + gm re) of one side, gm = (It/2)/VT, with re of npn13G2 (Nx = $nx) from the kit's\
        model card at the corner's vbic_re and temperature"
    lappend lines ".param emitter_ohm_tnom={[dict get $emitter ohm]}"
    set kelvin "(temper+[Number $dilvec::hbt::zero_celsius])"
    set volts_per_kelvin [format %.10g [expr {$dilvec::hbt::boltzmann / $dilvec::hbt::charge}]]
    set tnom_kelvin [Number [dilvec::hbt::kelvin [dict get $emitter tnom_c]]]
    lappend lines "Bthermal thermal 0 V = $volts_per_kelvin*$kelvin"
    lappend lines "Bemitter emitter 0 V = {emitter_ohm_tnom}*($kelvin/$tnom_kelvin)**([dict get $emitter exponent])"
    foreach code $transconductance_codes {
        set tag [format t%02d $code]
        set half "{tail_[format c%02d $code]/2}"
        lappend lines "Bhand_$tag hand_$tag 0 V = $half/v(thermal)/(1+$half/v(thermal)*v(emitter))"
    }
    lappend lines ""

    foreach code $gain_codes {
        lappend lines "* CODE $code, LOADED BY THE SHUNT INDUCTORS AND $load_ohm OHM PER SIDE"
        lappend lines {*}[Fixture [format c%02d $code] $code $source_ohm $load_ohm gain]
        lappend lines ""
    }
    foreach code $transconductance_codes {
        lappend lines "* CODE $code, COLLECTORS HELD AT VCC"
        lappend lines {*}[Fixture [format t%02d $code] $code $source_ohm $load_ohm transconductance]
        lappend lines ""
    }
    foreach pair $pairs {
        lappend lines "* [string toupper [PairName $pair]] ALONE AT CODE $pair_code, I AND Q DRIVEN,\
            LOADED BY THE SHUNT INDUCTORS AND $load_ohm OHM PER SIDE"
        lappend lines {*}[Fixture [PairTag $pair] $pair_code $source_ohm $load_ohm gain $pair iq]
        lappend lines ""
    }

    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "op"
    lappend lines "let emitter_ohm = v(emitter)"
    set names emitter_ohm
    foreach code $transconductance_codes {
        set figure [format gm_hand_c%02d_ms $code]
        lappend lines "let $figure = 1000*v(hand_[format t%02d $code])"
        lappend names $figure
    }
    lappend lines "print $names"
    lappend lines "* Each analysis opens a new plot, so the hand values are kept as variables."
    foreach code $transconductance_codes {
        lappend lines [format {set hand_c%02d = "$&gm_hand_c%02d_ms"} $code $code]
    }
    lappend lines ""

    lappend lines "ac lin 1 [Number $transconductance_hz] [Number $transconductance_hz]"
    set names {}
    foreach code $transconductance_codes {
        set tag [format t%02d $code]
        set suffix [format c%02d $code]
        lappend lines "let gm_${suffix}_ms = 1000*real((i(vlp_$tag)-i(vln_$tag))/(v(ip_$tag)-v(in_$tag)))"
        lappend lines "let gm_ratio_$suffix = gm_${suffix}_ms/\$hand_$suffix"
        lappend names gm_${suffix}_ms gm_ratio_$suffix
    }
    lappend lines "print $names"
    lappend lines ""

    lappend lines "ac lin 1 $center_hz $center_hz"
    set names {}
    set reference [format gain_c%02d [lindex $gain_codes end]]
    lappend lines "let relative = vector([llength $gain_codes])"
    foreach code $gain_codes {
        set tag [format c%02d $code]
        lappend lines "let gain_$tag = 2*(v(outp_$tag)-v(outn_$tag))/(v(sp_$tag)-v(sn_$tag))"
        lappend lines "let gain_${tag}_db = db(gain_$tag)"
        lappend lines "let phase_${tag}_deg = 180/pi*ph(gain_$tag)"
        lappend names gain_${tag}_db phase_${tag}_deg
    }
    lappend lines "* Phases relative to full scale keep the 180 deg cut out of the spread."
    set index 0
    foreach code $gain_codes {
        lappend lines "let relative\[$index\] = 180/pi*ph([format gain_c%02d $code]/$reference)"
        incr index
    }
    lappend lines "let phase_spread_deg = vecmax(relative)-vecmin(relative)"
    lappend names phase_spread_deg
    lappend lines "print $names"
    lappend lines ""
    lappend lines {*}[PairFigures]
    lappend lines ""

    set full [format c%02d [lindex $gain_codes end]]
    set gain "2*(v(outp_$full)-v(outn_$full))/(v(sp_$full)-v(sn_$full))"
    lappend lines "* The tank centre is where the slope of the full-scale gain changes sign. A centre"
    lappend lines "* outside the sweep leaves the measure without a crossing and voids the run."
    lappend lines "ac lin [Sweep $sweep_low_ghz $sweep_high_ghz $sweep_step_ghz]"
    lappend lines "let gain_sweep_db = db($gain)"
    lappend lines "let slope = deriv(gain_sweep_db)"
    lappend lines "meas ac center_hz when slope=0 fall=1"
    lappend lines "let center_ghz = center_hz/1e9"
    lappend lines "print center_ghz"
    lappend lines ""

    lappend lines "ac lin [Sweep [dict get $design f_low_ghz] [dict get $design f_high_ghz] [dict get $design f_step_ghz]]"
    lappend lines "let gain_band_db = db($gain)"
    lappend lines "let band_ripple_db = vecmax(gain_band_db)-vecmin(gain_band_db)"
    lappend lines "print band_ripple_db"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# One cell with its sources and loads. A gain fixture has the shunt inductors
# and the output terminations, a transconductance fixture holds both collectors
# at VCC through ammeters. One pair carries the code and the other three
# tail_off. The balun drives the I input alone, with Q held at the bias through
# the source resistors, or drives I and Q alike (inputs iq).
proc dilvec::bench::Fixture {tag code source_ohm load_ohm kind {on is} {inputs i}} {
    set lines {}
    lappend lines "Vsp_$tag sp_$tag bias dc 0 ac 0.5"
    lappend lines "Vsn_$tag sn_$tag bias dc 0 ac 0.5 180"
    lappend lines "Rsp_$tag sp_$tag ip_$tag $source_ohm"
    lappend lines "Rsn_$tag sn_$tag in_$tag $source_ohm"
    if {$inputs eq "iq"} {
        lappend lines "Rqp_$tag sp_$tag qp_$tag $source_ohm"
        lappend lines "Rqn_$tag sn_$tag qn_$tag $source_ohm"
    } else {
        lappend lines "Rqp_$tag bias qp_$tag $source_ohm"
        lappend lines "Rqn_$tag bias qn_$tag $source_ohm"
    }
    foreach pair {is ix qs qx} {
        set current [expr {$pair eq $on ? [format tail_c%02d $code] : "tail_off"}]
        lappend lines "I${pair}_$tag t${pair}_$tag 0 {$current}"
    }
    if {$kind eq "gain"} {
        lappend lines "Xlp_$tag loadp_$tag vcc shunt_inductor"
        lappend lines "Xln_$tag loadn_$tag vcc shunt_inductor"
    } else {
        lappend lines "Vlp_$tag vcc loadp_$tag 0"
        lappend lines "Vln_$tag vcc loadn_$tag 0"
    }
    lappend lines "Rop_$tag outp_$tag 0 $load_ohm"
    lappend lines "Ron_$tag outn_$tag 0 $load_ohm"
    set nets {}
    foreach port {ip in qp qn tis tix tqs tqx loadp loadn outp outn} {
        lappend nets ${port}_$tag
    }
    lappend lines "Xdut_$tag [join $nets] vcc 0 vga"
    return $lines
}

# PAIRS ALONE
proc dilvec::bench::PairName {pair} {
    return [dict get {is "I straight" ix "I crossed" qs "Q straight" qx "Q crossed"} $pair]
}

proc dilvec::bench::PairTag {pair} {
    variable pair_code
    return [format %s%02d $pair $pair_code]
}

# The gain of each pair over that of I straight, the phase of each crossed pair
# from its straight twin and of Q straight from I straight, and the worst balance
# of the two outputs. Every fixture has the same source, so the ratios of the
# differential outputs are the ratios of the gains.
proc dilvec::bench::PairFigures {} {
    variable pairs
    variable pair_code

    set lines {}
    set names {}
    lappend lines "* EACH PAIR ALONE AT CODE $pair_code"
    foreach pair $pairs {
        set tag [PairTag $pair]
        lappend lines "let pair_$pair = v(outp_$tag)-v(outn_$tag)"
    }
    foreach pair [lrange $pairs 1 end] {
        lappend lines "let ratio_${pair}_db = db(pair_$pair/pair_is)"
        lappend names ratio_${pair}_db
    }
    lappend lines "* ph() wraps into (-pi, pi\], so each distance below lies in 0 to 180 deg. The outer"
    lappend lines "* abs() only drops the sign of rounding noise, which a lone max would refuse."
    lappend lines "let twin_i_deg = abs(180-abs(180/pi*ph(pair_ix/pair_is)))"
    lappend lines "let twin_q_deg = abs(180-abs(180/pi*ph(pair_qx/pair_qs)))"
    lappend lines "let path_q_deg = abs(180/pi*ph(pair_qs/pair_is))"
    lappend names twin_i_deg twin_q_deg path_q_deg

    lappend lines "let balance_gain = vector([llength $pairs])"
    lappend lines "let balance_phase = vector([llength $pairs])"
    set index 0
    foreach pair $pairs {
        set tag [PairTag $pair]
        set ratio "v(outp_$tag)/v(outn_$tag)"
        lappend lines "let balance_gain\[$index\] = abs(db($ratio))"
        lappend lines "let balance_phase\[$index\] = abs(180-abs(180/pi*ph($ratio)))"
        incr index
    }
    lappend lines "let balance_db = vecmax(balance_gain)"
    lappend lines "let balance_deg = vecmax(balance_phase)"
    lappend names balance_db balance_deg
    lappend lines "print $names"
    return $lines
}
