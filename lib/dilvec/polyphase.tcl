namespace eval dilvec::polyphase {
    variable pi [expr {acos(-1.0)}]
}

# ELEMENTS
# Every linear element of the signal path at one corner, from the sizing and
# the kit's models: the source, the polyphase with its DC block and bias, and
# the collector network with the stated inductor model and the load.
proc dilvec::polyphase::elements {design sizing models corner} {
    set temp [dict get $corner temp]
    set rppd [dict get $models rppd]
    set cmim [dict get $models cmim]
    set rppd_of [list apply {{model temp width length} {
        set resistor [dilvec::output::rppd $model $width $length $temp]
        list ohm [dict get $resistor ohm] end [dict get $resistor end_f] \
            body [dict get $resistor body] contact [dict get $resistor contact]
    }} $rppd $temp]
    set cmim_of [list apply {{model width length} {
        list ohm [dict get $model series_ohm] farad [dilvec::output::cmim $model $width $length]
    }} $cmim]

    set elements [dict create \
        source_ohm [dict get $design source_ohm] \
        load_ohm [dict get $design load_ohm] \
        wiring [dilvec::size::wiring $design [dict get $sizing vga.nx]] \
        inductor [dict create \
            henry [expr {[dict get $sizing vga.lshunt.ph] * 1e-12}] \
            ohm [dict get $sizing vga.lshunt.rs_ohm] \
            farad [expr {[dict get $sizing vga.lshunt.cp_ff] * 1e-15}]] \
        rload [{*}$rppd_of [dict get $sizing vga.rload.w_um] [dict get $sizing vga.rload.l_um]] \
        cout [{*}$cmim_of [dict get $sizing vga.cout.w_um] [dict get $sizing vga.cout.l_um]]]
    foreach part {r bias} {
        dict set elements $part [{*}$rppd_of [dict get $sizing poly.$part.w_um] [dict get $sizing poly.$part.l_um]]
    }
    foreach part {c block} {
        dict set elements $part [{*}$cmim_of [dict get $sizing poly.$part.w_um] [dict get $sizing poly.$part.l_um]]
    }
    return $elements
}

# NETWORK
# The bias node and VCC are signal grounds. A differential source of 1 V
# behind source_ohm per side drives RFP and RFN. With output 0 the collector
# network is left out and the bases are the network's ends.
proc dilvec::polyphase::network {elements omega {output 1}} {
    set nodes {ip in qp qn}
    if {$output} {
        lappend nodes loadp loadn
    }
    lappend nodes rfp rfn ap an
    if {$output} {
        lappend nodes outp outn
    }
    set resistors {rbp rbn rip rin rqp rqn}
    if {$output} {
        lappend resistors rlp rln
    }
    foreach resistor $resistors {
        lappend nodes $resistor.1 $resistor.2
    }
    set network [dilvec::network::create $nodes]
    dict with elements {}

    foreach side {p n} sign {1 -1} {
        set a a$side
        dilvec::network::resistor network rf$side gnd $source_ohm
        dilvec::network::inject network rf$side [list [expr {0.5 * $sign / $source_ohm}] 0.0]
        dilvec::network::series_rc network rf$side $a [dict get $block ohm] [dict get $block farad] $omega
        Rppd network rb$side $a gnd $bias $omega
    }

    # RC-CR: I+ is R from the input and C to the bias node, Q+ is C from the
    # input and R to the bias node, and the minus side mirrors it.
    foreach side {p n} {
        Rppd network ri$side a$side i$side $r $omega
        dilvec::network::series_rc network i$side gnd [dict get $c ohm] [dict get $c farad] $omega
        Rppd network rq$side q$side gnd $r $omega
        dilvec::network::series_rc network q$side a$side [dict get $c ohm] [dict get $c farad] $omega
    }

    if {$output} {
        foreach side {p n} {
            set load load$side
            Rppd network rl$side $load gnd $rload $omega
            dilvec::network::series_rl network $load gnd [dict get $inductor ohm] [dict get $inductor henry] $omega
            dilvec::network::capacitor network $load gnd [dict get $inductor farad] $omega
            dilvec::network::capacitor network $load gnd $wiring $omega
            dilvec::network::series_rc network $load out$side [dict get $cout ohm] [dict get $cout farad] $omega
            dilvec::network::resistor network out$side gnd $load_ohm
        }
    }
    return $network
}

# An rppd as r3_cmc draws it: a contact resistance at each end, the body
# between the inner nodes name.1 and name.2, and each end's substrate
# capacitance on its inner node
proc dilvec::polyphase::Rppd {variable name a b resistor omega} {
    upvar 1 $variable network
    dilvec::network::resistor network $a $name.1 [dict get $resistor contact]
    dilvec::network::resistor network $name.1 $name.2 [dict get $resistor body]
    dilvec::network::resistor network $name.2 $b [dict get $resistor contact]
    foreach end [list $name.1 $name.2] {
        dilvec::network::capacitor network $end gnd [dict get $resistor end] $omega
    }
}

# The network reduced onto the bases and the load nodes, with the output
# voltage. S21 is twice that voltage, the source being 1 V.
proc dilvec::polyphase::reduced {elements omega} {
    return [dilvec::network::reduce [network $elements $omega] $dilvec::network::ports outp outn]
}

# BALANCE
# Q over I at the bases, (v(qp) - v(qn))/(v(ip) - v(in)), with one pair
# matrix (flat, 32 numbers) on each pair of the core: pairs is a dict of
# is, ix, qs and qx. With no pairs the bases are unloaded.
proc dilvec::polyphase::ratio {elements omega {pairs {}}} {
    if {[dict size $pairs] == 0} {
        set voltages [dilvec::network::voltages [network $elements $omega 0]]
    } else {
        set voltages [dilvec::network::loaded [reduced $elements $omega] $pairs]
    }
    set i [dilvec::vector::subtract [dict get $voltages ip] [dict get $voltages in]]
    set q [dilvec::vector::subtract [dict get $voltages qp] [dict get $voltages qn]]
    return [dilvec::vector::divide $q $i]
}

# C for equal I and Q amplitude at omega, by bisection on log C. |Q/I|
# grows with C, as omega R C does for the bare network.
proc dilvec::polyphase::balance_c {elements omega pairs} {
    set guess [expr {1.0 / ($omega * [dict get $elements r ohm])}]
    set low [expr {$guess / 8.0}]
    set high [expr {$guess * 8.0}]
    foreach bound [list $low $high] expected {-1 1} {
        dict set elements c farad $bound
        set level [expr {log([dilvec::vector::magnitude [ratio $elements $omega $pairs]])}]
        if {$level * $expected <= 0.0} {
            dilvec::fail [format "no C between %.3g and %.3g fF balances I and Q" \
                [expr {$low * 1e15}] [expr {$high * 1e15}]]
        }
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        dict set elements c farad $middle
        if {[dilvec::vector::magnitude [ratio $elements $omega $pairs]] > 1.0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# HYBRID-PI PAIR
# A pair under a differential drive, with its emitters at signal ground, as a
# four-port b1 b2 c1 c2 from the two-port of one device.
proc dilvec::polyphase::hybrid_pair {point omega} {
    lassign [dilvec::hbt::two_port $point $omega] y11 y12 y21 y22
    set zero {0.0 0.0}
    set values {}
    foreach row [list [list $y11 $zero $y12 $zero] [list $zero $y11 $zero $y12] \
                      [list $y21 $zero $y22 $zero] [list $zero $y21 $zero $y22]] {
        foreach entry $row {
            lappend values {*}$entry
        }
    }
    return $values
}

# SIZING
# R is the design's, C balances I and Q at the centre frequency with the
# mid-scale load on both paths (the straight pairs at mid-scale, the crossed
# pairs off), from dilvec's hybrid-pi of the sized pair.
proc dilvec::polyphase::size {design models rules corner sized sizing} {
    variable pi
    dict with design {}
    set omega [dict get $sized omega]
    set temp [dict get $corner temp]
    set rppd [dict get $models rppd]
    set cmim [dict get $models cmim]

    set keys [dict create]
    foreach {part width ohm} [list r $poly_r_width_um $poly_r_ohm bias $poly_bias_width_um $poly_bias_ohm] {
        set length [dilvec::output::rppd_length $rppd $width $ohm $rules]
        dict set keys poly.$part.w_um [format %.3f $width]
        dict set keys poly.$part.l_um [format %.3f $length]
        dict set keys poly.$part.ohm [format %.2f [dict get [dilvec::output::rppd $rppd $width $length $temp] ohm]]
    }
    set side [dilvec::output::cmim_side $cmim [expr {$poly_block_ff * 1e-15}] $rules]
    foreach {key value} [list w_um $side l_um $side ff [expr {[dilvec::output::cmim $cmim $side $side] * 1e15}]] {
        dict set keys poly.block.$key [format %.3f $value]
    }

    set pairs [dict create \
        is [hybrid_pair [dict get $sized on] $omega] qs [hybrid_pair [dict get $sized on] $omega] \
        ix [hybrid_pair [dict get $sized off] $omega] qx [hybrid_pair [dict get $sized off] $omega]]
    set guess [expr {1.0 / ($omega * $poly_r_ohm)}]
    set guess_side [dilvec::output::cmim_side $cmim $guess $rules]
    set trial [dict merge $sizing $keys [dict create poly.c.w_um $guess_side poly.c.l_um $guess_side]]
    set elements [elements $design $trial $models $corner]
    set balanced [balance_c $elements $omega $pairs]

    set side [dilvec::output::cmim_side $cmim $balanced $rules]
    foreach {key value} [list w_um $side l_um $side ff [expr {[dilvec::output::cmim $cmim $side $side] * 1e15}]] {
        dict set keys poly.c.$key [format %.3f $value]
    }
    dict set keys poly.c.balanced_ff [format %.3f [expr {$balanced * 1e15}]]

    # Balance as drawn over the band
    set elements [elements $design [dict merge $sizing $keys] $models $corner]
    set band {}
    foreach ghz [list $f_low_ghz $f_center_ghz $f_high_ghz] {
        set at [expr {2.0 * $pi * $ghz * 1e9}]
        set loads [dict create \
            is [hybrid_pair [dict get $sized on] $at] qs [hybrid_pair [dict get $sized on] $at] \
            ix [hybrid_pair [dict get $sized off] $at] qx [hybrid_pair [dict get $sized off] $at]]
        set ratio [ratio $elements $at $loads]
        lappend band $ghz [expr {20.0 * log10([dilvec::vector::magnitude $ratio])}] [dilvec::vector::phase_deg $ratio]
    }
    lassign [lrange $band 3 5] - ratio_db phase_deg
    dict set keys poly.balance_db [format %.3f $ratio_db]
    dict set keys poly.quadrature_deg [format %.2f $phase_deg]
    return [dict create keys $keys band $band guess $guess balanced $balanced elements $elements]
}

proc dilvec::polyphase::report {design poly} {
    set keys [dict get $poly keys]
    set row [list apply {{label value} {format "%-52s %s" $label $value}}]
    set lines [list "POLYPHASE (RC-CR, mid-scale load of dilvec's hybrid-pi on both paths)"]
    lappend lines [{*}$row "R, rppd w x l" [format "%s x %s um, %s ohm" \
        [dict get $keys poly.r.w_um] [dict get $keys poly.r.l_um] [dict get $keys poly.r.ohm]]]
    lappend lines [{*}$row "C unloaded = 1/(2 pi f R)" [format "%.3f fF" [expr {[dict get $poly guess] * 1e15}]]]
    lappend lines [{*}$row "C for |Q/I| = 1 under load" [format "%.3f fF" [expr {[dict get $poly balanced] * 1e15}]]]
    lappend lines [{*}$row "C, cap_cmim w x l" [format "%s x %s um, %s fF" \
        [dict get $keys poly.c.w_um] [dict get $keys poly.c.l_um] [dict get $keys poly.c.ff]]]
    lappend lines [{*}$row "DC block, cap_cmim w x l" [format "%s x %s um, %s fF" \
        [dict get $keys poly.block.w_um] [dict get $keys poly.block.l_um] [dict get $keys poly.block.ff]]]
    lappend lines [{*}$row "bias to the base-bias node, rppd w x l" [format "%s x %s um, %s ohm" \
        [dict get $keys poly.bias.w_um] [dict get $keys poly.bias.l_um] [dict get $keys poly.bias.ohm]]]
    lappend lines [format "%-10s %12s %14s" "f GHz" "|Q/I| dB" "angle Q/I deg"]
    foreach {ghz ratio_db phase_deg} [dict get $poly band] {
        lappend lines [format "%-10g %12.3f %14.2f" $ghz $ratio_db $phase_deg]
    }
    return $lines
}
