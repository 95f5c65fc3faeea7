set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]

# WIRES
# Widths follow the DC limits in the kit's tech LEF (Metal2 to Metal5 2 mA/um, 0.4 mA a
# via) for a tail of up to 6 mA at fast_cold, of which each device carries half.
set strap 1.5        ;# collector straps, Metal2
set emitter 0.2      ;# emitter straps overhang the emitter Metal2 on Metal3
set tail 3.0         ;# tail bars and trunks, Metal3
set load 2.0         ;# LOADP and LOADN buses, Metal5, each half feeding the centre
set load_space 2.0   ;# between LOADP and LOADN, against their coupling
set base 0.3         ;# base straps, Metal2
set base_bus 1.0     ;# IP IN QP QN buses, Metal4
set spine 1.0        ;# LOADN riser to CON, Metal4
set spine_foot 3.0   ;# its via stack on LOADN
set output 2.0       ;# OUTP and OUTN, TopMetal1
set gap 0.6          ;# clearance between neighbouring wires

# Move an instance by a distance, since 'move to' does not place a generated cell by its box
proc shift {name dx dy} {
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
}

# The devices are turned a quarter left (orientation 270), so the PCell's x runs up the
# row and its y runs right to left, and the I half is mirrored (270h). Every collector
# then faces the centre line.
proc turned {pcell_box x0 mirror} {
    lassign $pcell_box x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {$x0 + $y1}] $x1 [expr {$x0 + $y2}] $x2]
    }
    return [list [expr {$x0 - $y2}] $x1 [expr {$x0 - $y1}] $x2]
}

proc build {} {
    global here out sizing npn strap emitter tail load load_space base base_bus spine spine_foot output gap

    source build/sizing.tcl
    file mkdir $out
    file delete $out/vga_magic.gds $out/vga.gds

    npn_device vga $sizing(vga.nx)

    load vga
    box 0 0 0 0

    lassign $npn(collector) c_x1 c_y1 c_x2 c_y2
    lassign $npn(base) b_x1 b_y1 b_x2 b_y2
    lassign $npn(emitter) e_x1 e_y1 e_x2 e_y2
    lassign $npn(ring) r_x1 r_y1 r_x2 r_y2
    set ring $npn(ring_width)

    # ROW
    # The Q half is the mirror image of the I half with QP in the place of IP, so the
    # polyphase reaches both halves over mirror-image routes.
    set devices {
        QIS1 LOADP IP TAIL_IS  QIS2 LOADN IN TAIL_IS  QIX1 LOADN IP TAIL_IX  QIX2 LOADP IN TAIL_IX
        QQX2 LOADP QN TAIL_QX  QQX1 LOADN QP TAIL_QX  QQS2 LOADN QN TAIL_QS  QQS1 LOADP QP TAIL_QS
    }
    set index 0
    foreach {name collector input tail_net} $devices {
        lassign [vga_row_place $index] x0 mirror
        box [um $x0] 0 [um $x0] 0
        getcell $npn(cell) [expr {$mirror ? "270h" : "270"}] child 0 0 parent [um $x0] 0
        identify $name
        dict set row $name [list $x0 $mirror $collector $input $tail_net]
        incr index
    }
    set left [lindex [turned $npn(ring) [lindex [dict get $row QIS1] 0] 1] 0]
    set right [expr {-$left}]

    # LEVELS
    set tail_top $e_x1
    set tail_bottom [expr {$tail_top - $tail}]
    dict set bus IP [list [expr {$tail_bottom - $gap - $base_bus}] [expr {$tail_bottom - $gap}]]
    dict set bus QP [dict get $bus IP]
    dict set bus IN [list [expr {$tail_bottom - 2 * ($gap + $base_bus)}] [expr {$tail_bottom - 2 * $gap - $base_bus}]]
    dict set bus QN [dict get $bus IN]
    # The load buses run past the emitters' ends, clear of the emitter straps.
    set y1 [expr {$e_x2 + $gap}]
    dict set bus LOADN [list $y1 [expr {$y1 + $load}]]
    set y1 [expr {$y1 + $load + $load_space}]
    dict set bus LOADP [list $y1 [expr {$y1 + $load}]]
    set bottom [expr {[lindex [dict get $bus IN] 0] - $gap}]

    # SUBSTRATE TIES ON THE RINGS
    # Magic warns that parent and child disagree on pSD where these contacts and the shared
    # rings overlap the read-only devices. Their GDS is copied as read, and the deck passes it.
    set contact 0.07
    foreach {y1 y2} [list $r_x1 [expr {$r_x1 + $ring}] [expr {$r_x2 - $ring}] $r_x2] {
        paint_box metal1 $left $y1 $right $y2
        paint_box psc [expr {$left + $contact}] [expr {$y1 + $contact}] [expr {$right - $contact}] [expr {$y2 - $contact}]
    }
    foreach {x1 x2} [list $left [expr {$left + $ring}] [expr {$right - $ring}] $right] {
        paint_box metal1 $x1 $r_x1 $x2 $r_x2
        paint_box psc [expr {$x1 + $contact}] [expr {$r_x1 + $contact}] [expr {$x2 - $contact}] [expr {$r_x2 - $contact}]
    }
    label_box VSS metal1 $left $r_x1 [expr {$left + $ring}] [expr {$r_x1 + $ring}]

    # DEVICE STRAPS
    # A Metal2 strap over the base strip would sit 0.235 um from the wide emitter Metal2,
    # so the base leaves on Metal1 past the emitter's end.
    # Collector stacks keep Metal3 and Metal4 spacing to the emitter strap.
    set pad_top [expr {$e_x1 - 0.3}]
    set stack_y1 [expr {$e_y2 + $emitter + 0.3}]
    dict for {name place} $row {
        lassign $place x0 mirror collector input tail_net
        lassign [dict get $bus $collector] bus_y1 bus_y2
        set c_strap [list [expr {min($c_x1, $bus_y1)}] $c_y1 [expr {max($c_x2, $bus_y2)}] [expr {$c_y1 + $strap}]]
        paint_box metal1 {*}[turned $npn(collector) $x0 $mirror]
        paint_box metal2 {*}[turned $c_strap $x0 $mirror]
        paint_box via1 {*}[turned [list [expr {$c_x1 + 0.05}] [expr {$c_y1 + 0.05}] [expr {$c_x2 - 0.05}] [expr {$c_y2 - 0.05}]] $x0 $mirror]
        stack 2 5 {*}[turned [list $bus_y1 $stack_y1 $bus_y2 [expr {$c_y1 + $strap}]] $x0 $mirror]

        paint_box metal3 {*}[turned [list $tail_bottom [expr {$e_y1 - $emitter}] $e_x2 [expr {$e_y2 + $emitter}]] $x0 $mirror]
        paint_box via2 {*}[turned [list [expr {$e_x1 + 0.05}] [expr {$e_y1 + 0.05}] [expr {$e_x2 - 0.05}] [expr {$e_y2 - 0.05}]] $x0 $mirror]

        lassign [dict get $bus $input] bus_y1 bus_y2
        set b_middle [expr {($b_y1 + $b_y2) / 2.0}]
        set b_left [expr {$b_middle - $base / 2.0}]
        set b_right [expr {$b_middle + $base / 2.0}]
        paint_box metal1 {*}[turned [list [expr {$pad_top - 0.4}] $b_y1 [expr {$b_x1 + 0.05}] $b_y2] $x0 $mirror]
        paint_box metal2 {*}[turned [list $bus_y1 $b_left $pad_top $b_right] $x0 $mirror]
        paint_box via1 {*}[turned [list [expr {$pad_top - 0.35}] [expr {$b_y1 + 0.02}] [expr {$pad_top - 0.05}] [expr {$b_y2 - 0.02}]] $x0 $mirror]
        stack 2 4 {*}[turned [list $bus_y1 $b_left $bus_y2 $b_right] $x0 $mirror]
    }

    # TAILS
    foreach {first second} {QIS1 QIS2 QIX1 QIX2 QQS1 QQS2 QQX1 QQX2} {
        set tail_net [lindex [dict get $row $first] 4]
        set straps {}
        foreach name [list $first $second] {
            lassign [dict get $row $name] x0 mirror
            lassign [turned [list 0 [expr {$e_y1 - $emitter}] 0 [expr {$e_y2 + $emitter}]] $x0 $mirror] x1 - x2
            lappend straps $x1 $x2
        }
        set x1 [tcl::mathfunc::min {*}$straps]
        set x2 [tcl::mathfunc::max {*}$straps]
        set middle [expr {($x1 + $x2) / 2.0}]
        paint_box metal3 $x1 $tail_bottom $x2 $tail_top
        paint_box metal3 [expr {$middle - $tail / 2.0}] $bottom [expr {$middle + $tail / 2.0}] $tail_bottom
        label_box $tail_net metal3 [expr {$middle - $tail / 2.0}] $bottom [expr {$middle + $tail / 2.0}] [expr {$bottom + $tail / 2.0}]
    }

    # BUSES
    # Each bus runs between its outermost straps, the input buses on to the centre line.
    foreach {net layer} {IP metal4 IN metal4 QP metal4 QN metal4 LOADP metal5 LOADN metal5} {
        set edges {}
        dict for {name place} $row {
            lassign $place x0 mirror collector input
            if {$net eq $collector} {
                lappend edges {*}[lmap i {0 2} {lindex [turned [list 0 $c_y1 0 [expr {$c_y1 + $strap}]] $x0 $mirror] $i}]
            } elseif {$net eq $input} {
                set b_middle [expr {($b_y1 + $b_y2) / 2.0}]
                set strip [list 0 [expr {$b_middle - $base / 2.0}] 0 [expr {$b_middle + $base / 2.0}]]
                lappend edges {*}[lmap i {0 2} {lindex [turned $strip $x0 $mirror] $i}]
            }
        }
        if {$net in {IP IN}} {lappend edges [expr {-$gap / 2.0}]}
        if {$net in {QP QN}} {lappend edges [expr {$gap / 2.0}]}
        set x1 [tcl::mathfunc::min {*}$edges]
        set x2 [tcl::mathfunc::max {*}$edges]
        lassign [dict get $bus $net] y1 y2
        paint_box $layer $x1 $y1 $x2 $y2
        if {$net in {IP IN}} {
            label_box $net $layer [expr {$x2 - $base_bus}] $y1 $x2 $y2
        } elseif {$net in {QP QN}} {
            label_box $net $layer $x1 $y1 [expr {$x1 + $base_bus}] $y2
        } else {
            label_box $net $layer [expr {($x1 + $x2 - $load) / 2.0}] $y1 [expr {($x1 + $x2 + $load) / 2.0}] $y2
        }
    }

    # LOADS
    # RLN drops on Metal3 onto the stack of QQS2 at LOADN, and RLP sits opposite.
    set parts_bottom [expr {max($r_x2, [lindex [dict get $bus LOADP] 1]) + 2 * $gap}]
    lassign [dict get $row QQS2] x0 mirror
    lassign [turned [list 0 $stack_y1 0 [expr {$c_y1 + $strap}]] $x0 $mirror] x1 - x2
    set offset [expr {($x1 + $x2) / 2.0}]
    foreach {name side} {RLP -1 RLN 1} {
        box 0 0 0 0
        magic::gencell sg13g2::rppd $name w $sizing(vga.rload.w_um) l $sizing(vga.rload.l_um) bar 0 guard 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        shift $name [expr {$side * $offset - ($x1 + $x2) / 2.0}] [expr {$parts_bottom - $y1}]
        select cell $name
        set rail_y1 [expr {[lindex [box values] 3] + $gap}]
    }
    set rail_y2 [expr {$rail_y1 + 1.0}]
    # Each lead is as wide as the rppd's head, since a single via cut is 9 ohm.
    set lead [expr {$sizing(vga.rload.w_um) / 2.0 - 0.1}]
    foreach {name net} {RLP LOADP RLN LOADN} {
        lassign [dict get $bus $net] y1 y2
        findlabel $name/R2
        lassign [box values] x y
        stack 2 3 [expr {$x - $lead}] [expr {$y - 0.15}] [expr {$x + $lead}] [expr {$y + 0.15}]
        paint_box metal3 [expr {$x - $lead}] $y1 [expr {$x + $lead}] $y
        stack 3 5 [expr {$x - $lead}] $y1 [expr {$x + $lead}] $y2
        findlabel $name/R1
        lassign [box values] x y
        paint_box metal2 [expr {$x - $lead}] $y [expr {$x + $lead}] $rail_y2
        stack 2 3 [expr {$x - $lead}] $rail_y1 [expr {$x + $lead}] $rail_y2
    }
    paint_box metal3 [expr {-$offset - 0.5}] $rail_y1 [expr {$offset + 0.5}] $rail_y2
    label_box VCC metal3 [expr {-$offset - 0.5}] $rail_y1 [expr {-$offset + 0.5}] $rail_y2

    # OUTPUT CAPACITORS
    # Both sit on the centre line, so that the I and Q halves reach them alike. COP takes
    # LOADP straight up, and a Metal4 spine under LOADP and COP takes LOADN up to CON.
    # A single via cut is 9 ohm, so the spine's ends have long via stacks, to keep the
    # resistance of the LOADN side near that of the LOADP side. A wider spine lowers the
    # tank's centre by its coupling to COP.
    set cap_y1 $parts_bottom
    set x1 [expr {-$spine / 2.0}]
    set x2 [expr {$spine / 2.0}]
    foreach {name net label side} {COP LOADP OUTP -1 CON LOADN OUTN 1} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w $sizing(vga.cout.w_um) l $sizing(vga.cout.l_um)
        select cell $name
        lassign [box values] cap_x1 y1 cap_x2
        shift $name [expr {-($cap_x1 + $cap_x2) / 2.0}] [expr {$cap_y1 - $y1}]
        select cell $name
        lassign [box values] cap_x1 cap_y1 cap_x2 cap_y2
        if {$net eq "LOADP"} {
            paint_box metal5 $x1 [lindex [dict get $bus LOADP] 0] $x2 [expr {$cap_y1 + $gap}]
        } else {
            lassign [dict get $bus LOADN] y1 y2
            set top [expr {$cap_y1 + 3.0}]
            paint_box metal4 $x1 $y1 $x2 $top
            stack 4 5 [expr {-$spine_foot / 2.0}] $y1 [expr {$spine_foot / 2.0}] $y2
            stack 4 5 $x1 [expr {$cap_y1 - 2 * $gap}] $x2 $top
        }
        set middle [expr {($cap_y1 + $cap_y2) / 2.0}]
        set end [expr {$side * ($cap_x2 + $output)}]
        paint_box metal6 [expr {min(0, $end)}] [expr {$middle - $output / 2.0}] [expr {max(0, $end)}] [expr {$middle + $output / 2.0}]
        label_box $label metal6 [expr {$end - $side * $output}] [expr {$middle - $output / 2.0}] $end [expr {$middle + $output / 2.0}]
        set cap_y1 [expr {$cap_y2 + 3 * $gap}]
    }

    write_gds vga
}

finish vga
