namespace eval dilvec::polyphase {
    variable pi [expr {acos(-1.0)}]
}

# ELEMENTS
# Every linear element of the signal path at one corner, from the sizing and
# the kit's models: the source, the polyphase with its DC block and bias, and
# the collector network with the stated inductor model and the load. With
# routes 1 each R also carries poly_route_ohm, the estimate of what the
# drawn cell adds in series with it.
proc dilvec::polyphase::elements {design sizing models corner {routes 0}} {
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
    if {$routes} {
        set route [dict get $design poly_route_ohm]
        foreach key {ohm body} {
            dict set elements r $key [expr {[dict get $elements r $key] + $route}]
        }
    }
    return $elements
}

# NETWORK
# The bias node and VCC are signal grounds. A differential source of 1 V
# behind source_ohm per side drives RFP and RFN. With output 0 the collector
# network is left out and the bases are the network's ends. Where elements
# hold a drawn polyphase (see drawn), its parts replace the sized ones.
proc dilvec::polyphase::network {elements omega {output 1}} {
    set nodes {ip in qp qn}
    if {$output} {
        lappend nodes loadp loadn
    }
    lappend nodes rfp rfn
    if {$output} {
        lappend nodes outp outn
    }
    set resistors {}
    if {[dict exists $elements drawn]} {
        lappend nodes {*}[dict get $elements drawn nodes]
        foreach part [dict get $elements drawn parts] {
            if {[dict get $part kind] eq "rppd"} {
                lappend resistors [dict get $part name]
            }
        }
    } else {
        lappend nodes ap an
        lappend resistors rbp rbn rip rin rqp rqn
    }
    if {$output} {
        lappend resistors rlp rln
    }
    foreach resistor $resistors {
        lappend nodes $resistor.1 $resistor.2
    }
    set network [dilvec::network::create $nodes]
    dict with elements {}

    foreach side {p n} sign {1 -1} {
        dilvec::network::resistor network rf$side gnd $source_ohm
        dilvec::network::inject network rf$side [list [expr {0.5 * $sign / $source_ohm}] 0.0]
    }

    if {[info exists drawn]} {
        foreach part [dict get $drawn parts] {
            switch -- [dict get $part kind] {
                resistor {
                    dilvec::network::resistor network {*}[dict get $part nodes] [dict get $part ohm]
                }
                capacitor {
                    dilvec::network::capacitor network {*}[dict get $part nodes] [dict get $part farad] $omega
                }
                cmim {
                    dilvec::network::series_rc network {*}[dict get $part nodes] [dict get $part ohm] [dict get $part farad] $omega
                }
                rppd {
                    lassign [dict get $part nodes] a b substrate
                    Rppd network [dict get $part name] $a $b [dict get $part resistor] $omega $substrate
                }
            }
        }
    } else {
        foreach side {p n} {
            set a a$side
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
proc dilvec::polyphase::Rppd {variable name a b resistor omega {substrate gnd}} {
    upvar 1 $variable network
    dilvec::network::resistor network $a $name.1 [dict get $resistor contact]
    dilvec::network::resistor network $name.1 $name.2 [dict get $resistor body]
    dilvec::network::resistor network $name.2 $b [dict get $resistor contact]
    foreach end [list $name.1 $name.2] {
        dilvec::network::capacitor network $end $substrate [dict get $resistor end] $omega
    }
}

# DRAWN POLYPHASE
# The polyphase subcircuit of a SPICE file, such as signoff's extraction or
# the schematic netlist, read into its parts. The file's first definition
# counts, as in ngspice. Only resistors, capacitors, rppd and cap_cmim are
# expected, and any other line fails.
proc dilvec::polyphase::netlist {path {cell polyphase}} {
    set name [dilvec::design::shown $path]
    set lines {}
    foreach line [split [dilvec::read_text $path] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end [string cat [lindex $lines end] " " [string range $line 1 end]]
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set parts {}
    set inside 0
    foreach line $lines {
        set line [string trim [regsub {\s;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [dict create ports $ports parts $parts]
        }
        lappend parts [Part $name $line $words]
    }
    dilvec::fail "$name: no complete subcircuit $cell"
}

proc dilvec::polyphase::Part {name line words} {
    set element [lindex $words 0]
    switch -glob -- $element {
        r* - c* {
            if {[llength $words] != 4} {
                dilvec::fail "$name: cannot read '$line'"
            }
            lassign $words - a b text
            set value [Value $name $line $text]
            if {!($value > 0.0)} {
                dilvec::fail "$name: '$line' is not positive"
            }
            set kind [expr {[string index $element 0] eq "r" ? "resistor" : "capacitor"}]
            return [dict create kind $kind name $element nodes [list $a $b] value $value]
        }
        x* {
            set nodes {}
            set params [dict create]
            set model ""
            foreach word [lrange $words 1 end] {
                if {[regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
                    dict set params $key [Value $name $line $text]
                } elseif {[dict size $params] == 0} {
                    lappend nodes $word
                } else {
                    dilvec::fail "$name: cannot read '$line'"
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            set allowed [dict create rppd {3 {w l b m postsim}} cap_cmim {2 {w l m}}]
            if {![dict exists $allowed $model]} {
                dilvec::fail "$name: '$line' is neither an rppd nor a cap_cmim"
            }
            lassign [dict get $allowed $model] count keys
            if {[llength $nodes] != $count} {
                dilvec::fail "$name: '$line' needs $count nodes"
            }
            foreach key [dict keys $params] {
                if {$key ni $keys} {
                    dilvec::fail "$name: '$line' sets $key, which the model of the polyphase does not take"
                }
            }
            foreach key {w l} {
                if {![dict exists $params $key] || !([dict get $params $key] > 0.0)} {
                    dilvec::fail "$name: '$line' has no positive $key"
                }
            }
            foreach {key wanted} {m 1 b 0} {
                if {[dict exists $params $key] && [dict get $params $key] != $wanted} {
                    dilvec::fail "$name: '$line' has $key other than $wanted"
                }
            }
            set postsim [expr {[dict exists $params postsim] ? [dict get $params postsim] : 0}]
            return [dict create kind [expr {$model eq "rppd" ? "rppd" : "cmim"}] name $element nodes $nodes \
                w_um [expr {[dict get $params w] * 1e6}] l_um [expr {[dict get $params l] * 1e6}] postsim $postsim]
        }
        default {
            dilvec::fail "$name: cannot read '$line'"
        }
    }
}

# A SPICE number with an optional scale suffix
proc dilvec::polyphase::Value {name line text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> number suffix]} {
        dilvec::fail "$name: cannot read the value $text in '$line'"
    }
    set scale [dict create "" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$number * [dict get $scale $suffix]}]
}

# The parts of a read netlist with their values at a corner, for network.
# The ports map onto the network's nodes, the bias node and VSS are signal
# ground, and every other node keeps its name behind "n:".
proc dilvec::polyphase::drawn {read models temp} {
    set cell_ports {rfp rfn bias ip in qp qn vss}
    set ports [dict get $read ports]
    if {$ports ne $cell_ports} {
        dilvec::fail "the polyphase has the ports $ports, where $cell_ports are expected"
    }
    set map [dict create]
    foreach port $ports node {rfp rfn gnd ip in qp qn gnd} {
        dict set map $port $node
    }
    set nodes {}
    set parts {}
    foreach part [dict get $read parts] {
        set mapped {}
        foreach node [dict get $part nodes] {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } else {
                lappend mapped n:$node
                lappend nodes n:$node
            }
        }
        set entry [dict create kind [dict get $part kind] name d:[dict get $part name] nodes $mapped]
        switch -- [dict get $part kind] {
            resistor {
                dict set entry ohm [dict get $part value]
            }
            capacitor {
                dict set entry farad [dict get $part value]
            }
            rppd {
                set resistor [dilvec::output::rppd [dict get $models rppd] [dict get $part w_um] [dict get $part l_um] \
                    $temp [dict get $part postsim]]
                dict set entry resistor [dict create ohm [dict get $resistor ohm] end [dict get $resistor end_f] \
                    body [dict get $resistor body] contact [dict get $resistor contact]]
            }
            cmim {
                set model [dict get $models cmim]
                dict set entry ohm [dict get $model series_ohm]
                dict set entry farad [dilvec::output::cmim $model [dict get $part w_um] [dict get $part l_um]]
            }
        }
        lappend parts $entry
    }
    return [dict create nodes [lsort -unique $nodes] parts $parts]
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
# pairs off), from dilvec's hybrid-pi of the sized pair. The balance is
# solved for the drawn cell, with poly_route_ohm in series with each R.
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
    set guess [expr {1.0 / ($omega * ($poly_r_ohm + $poly_route_ohm))}]
    set guess_side [dilvec::output::cmim_side $cmim $guess $rules]
    set trial [dict merge $sizing $keys [dict create poly.c.w_um $guess_side poly.c.l_um $guess_side]]
    set elements [elements $design $trial $models $corner 1]
    set balanced [balance_c $elements $omega $pairs]

    set side [dilvec::output::cmim_side $cmim $balanced $rules]
    foreach {key value} [list w_um $side l_um $side ff [expr {[dilvec::output::cmim $cmim $side $side] * 1e15}]] {
        dict set keys poly.c.$key [format %.3f $value]
    }
    dict set keys poly.c.balanced_ff [format %.3f [expr {$balanced * 1e15}]]

    # Balance as drawn over the band
    set elements [elements $design [dict merge $sizing $keys] $models $corner 1]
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
    lappend lines [{*}$row "route R in series with each R, as drawn" [format "%s ohm" [dict get $design poly_route_ohm]]]
    lappend lines [{*}$row "C unloaded = 1/(2 pi f (R + route))" [format "%.3f fF" [expr {[dict get $poly guess] * 1e15}]]]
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
