set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]

# WIRES
set bus 2.0          ;# AP and AN buses and their drops, Metal5
set feed 2.0         ;# feeds from the DC blocks to the buses, Metal5
set step 1.6         ;# via pads at the ends of each feed's Metal4 step
set output 2.0       ;# IP IN QP QN RFP RFN, TopMetal1
set lead 2.0         ;# return end of each R, Metal2 to Metal5
set bias 2.0         ;# BIAS rail and risers, Metal5
set column_gap 1.2   ;# between the device columns
set block_gap 2.4    ;# between CBP and CBN, against their coupling
set gap 0.6          ;# clearance between neighbouring wires
set ring 0.8         ;# substrate ring, Metal1 over psc
set ring_space 1.0   ;# from the ring to the nearest wire or device
set topmetal 1.64    ;# least TopMetal1 width and space

# Widen the Metal1 over one end of an R drawn without its own Metal2 strip to the 0.29 um
# that the generator draws, join it to Metal2 over a part of its width only and return
# the edge of that via away from the R
proc tap {name pin width x1 x2 direction} {
    lassign [terminal $name $pin] x y
    paint_box metal1 [expr {$x - $width / 2.0 + 0.02}] [expr {$y - 0.145}] [expr {$x + $width / 2.0 - 0.02}] [expr {$y + 0.145}]
    paint_box metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    paint_box via1 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    return [expr {$y + $direction * 0.14}]
}


proc build {} {
    global here out sizing bus feed step output lead bias column_gap block_gap gap ring ring_space topmetal

    source build/sizing.tcl
    file mkdir $out
    file delete $out/polyphase_magic.gds $out/polyphase.gds

    load polyphase
    box 0 0 0 0

    # DEVICES
    foreach name {CBP CBN} {
        lassign [generate $name cap_cmim w $sizing(poly.block.w_um) l $sizing(poly.block.l_um)] block_w block_h
    }
    foreach name {RBP RBN} {
        lassign [generate $name rppd w $sizing(poly.bias.w_um) l $sizing(poly.bias.l_um) bar 0 guard 0] bias_w bias_h
    }
    foreach name {RIP RIN RQP RQN} {
        lassign [generate $name rppd w $sizing(poly.r.w_um) l $sizing(poly.r.l_um) bar 0 guard 0 vias 0] r_w r_h
    }
    foreach name {CIP CIN CQP CQN} {
        lassign [generate $name cap_cmim w $sizing(poly.c.w_um) l $sizing(poly.c.l_um)] c_w c_h
    }

    # COLUMNS
    # Each output has a column of its R and its C. An R with a Metal2 strap at each end fills
    # the height of a C, so that the I columns (R under C) and the Q columns (C under R)
    # put every wire at the same height.
    set reach [expr {($c_h - $r_h) / 2.0}]
    if {$reach < 0} {
        error "the polyphase R ($r_h um) is longer than its C ($c_h um)"
    }
    set column [expr {max($r_w, $c_w)}]
    set plate [expr {$sizing(poly.c.w_um) / 2.0}]
    set r_width $sizing(poly.r.w_um)
    set half [expr {($column - $column_gap) / 2.0}]

    # The inner columns stand apart by room for a BIAS shield in TopMetal1 on the centre
    # line, so that IP and QP do not couple where IN and QN cannot.
    set inner [expr {max(($column + $column_gap) / 2.0, $plate + $topmetal + $topmetal / 2.0)}]
    set inner [expr {ceil($inner * 100) / 100.0}]
    set outer [expr {$inner + $column + $column_gap}]
    set columns [list IP [expr {-$inner}] AP IN [expr {-$outer}] AN QP $inner AP QN $outer AN]

    # LEVELS
    set block_y1 [expr {$ring + $ring_space}]
    set block_y2 [expr {$block_y1 + $block_h}]
    set step_low [expr {$block_y2 + $gap}]
    set an_bus [expr {$step_low + $step + $gap}]
    set step_high [expr {$an_bus + $bus + $gap}]
    set an_jog $step_high
    set ap_jog [expr {$an_jog + $feed + $gap}]
    set ap_bus [expr {$ap_jog + $feed + $gap}]
    set column_y1 [expr {$ap_bus + $bus + $gap}]
    set link_y1 [expr {$column_y1 + $c_h}]
    set link_y2 [expr {$link_y1 + $topmetal + $gap}]
    set column_y2 [expr {$link_y2 + $c_h}]
    set rail [expr {$column_y2 + $gap}]
    set top [expr {$rail + $bias + $ring_space + $ring}]

    # The BIAS risers pass outside the columns and drop onto the bias rppd beside the DC blocks.
    set side [expr {max($outer + $column / 2.0, $block_gap / 2.0 + $block_w) + $gap + $bias / 2.0}]
    set edge [expr {$side + $bias / 2.0 + $ring_space + $ring}]

    # SUBSTRATE RING
    set contact 0.12
    foreach {x1 y1 x2 y2} [list -$edge 0 $edge $ring -$edge [expr {$top - $ring}] $edge $top \
                               -$edge 0 [expr {$ring - $edge}] $top [expr {$edge - $ring}] 0 $edge $top] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psd $x1 $y1 $x2 $y2
        paint_box psc [expr {$x1 + $contact}] [expr {$y1 + $contact}] [expr {$x2 - $contact}] [expr {$y2 - $contact}]
    }
    label_box VSS metal1 -$edge 0 [expr {$ring - $edge}] $ring

    # DC BLOCKS AND INPUTS
    foreach {name port sign} {CBP RFP -1 CBN RFN 1} {
        set x1 [expr {$sign < 0 ? -$block_gap / 2.0 - $block_w : $block_gap / 2.0}]
        place $name $x1 $block_y1
        set middle [expr {$x1 + $block_w / 2.0}]
        paint_box metal6 [expr {$middle - $output / 2.0}] 0 [expr {$middle + $output / 2.0}] [expr {$block_y1 + $block_h / 2.0}]
        label_box $port metal6 [expr {$middle - $output / 2.0}] 0 [expr {$middle + $output / 2.0}] $output
    }

    # FEEDS
    # AP must pass under the AN bus to reach its own bus, so it steps down to Metal4 there.
    # AN takes the same step so that both inputs see the same series resistance. Each feed
    # then turns to the centre line, so that the I and Q branches of its bus are equal.
    set riser [expr {$feed + $gap}]
    foreach {net sign jog} [list AP -1 $ap_jog AN 1 $an_jog] {
        set x1 [expr {$sign * $riser - $feed / 2.0}]
        set x2 [expr {$sign * $riser + $feed / 2.0}]
        paint_box metal5 $x1 [expr {$block_y2 - $gap}] $x2 [expr {$step_low + $step}]
        stack 4 5 $x1 $step_low $x2 [expr {$step_low + $step}]
        paint_box metal4 $x1 $step_low $x2 [expr {$step_high + $step}]
        stack 4 5 $x1 $step_high $x2 [expr {$step_high + $step}]
        paint_box metal5 $x1 $step_high $x2 [expr {$jog + $feed}]
        paint_box metal5 [expr {min($x1, -$feed / 2.0)}] $jog [expr {max($x2, $feed / 2.0)}] [expr {$jog + $feed}]
    }
    paint_box metal5 [expr {-$feed / 2.0}] [expr {$an_bus + $bus}] [expr {$feed / 2.0}] $an_jog
    paint_box metal5 [expr {-$feed / 2.0}] [expr {$ap_jog + $feed}] [expr {$feed / 2.0}] $ap_bus

    # BUSES
    set ap_end [expr {max($inner - $half + $lead, $feed / 2.0)}]
    set an_end [expr {$outer - $half + $lead}]
    paint_box metal5 -$ap_end $ap_bus $ap_end [expr {$ap_bus + $bus}]
    paint_box metal5 -$an_end $an_bus $an_end [expr {$an_bus + $bus}]

    # POLYPHASE COLUMNS
    # Each R leaves by its output end on the outer side of the column and by its return end
    # on the inner side, each through a full via stack, so that the two ends face each other
    # only across the R's own contact strips. The capacitance between the two ends of an
    # I resistor turns the I output by about 2 deg per fF at 60 GHz.
    foreach {port x input} $columns {
        set toward [expr {$x < 0 ? 1 : -1}]
        set inside [expr {$x + $toward * $half}]
        set outside [expr {$x - $toward * $half}]
        lassign [lsort -real [list $inside [expr {$inside - $toward * $lead}]]] near_x1 near_x2
        lassign [lsort -real [list $outside [expr {$outside + $toward * $output}]]] far_x1 far_x2

        set r_name R$port
        set c_name C$port
        if {[string index $port 0] eq "I"} {
            set r_y $column_y1
            set c_y $link_y2
        } else {
            set c_y $column_y1
            set r_y $link_y2
        }
        place $c_name [expr {$x - $c_w / 2.0}] $c_y
        place $r_name [expr {$x - $r_w / 2.0}] [expr {$r_y + $reach}]

        # drops from the bus and to the rail
        set bus_y [expr {$input eq "AP" ? $ap_bus : $an_bus}]
        paint_box metal5 $near_x1 [expr {$bus_y + $bus}] $near_x2 [expr {$column_y1 + $gap / 2.0}]
        paint_box metal5 $near_x1 [expr {$column_y2 - $gap / 2.0}] $near_x2 [expr {$rail + $bias}]

        if {$r_y == $column_y1} {
            # I column, R under C
            set low [tap $r_name R2 $r_width $near_x1 $near_x2 -1]
            set high [tap $r_name R1 $r_width $far_x1 $far_x2 1]
            stack 2 5 $near_x1 [expr {$column_y1 - $bus}] $near_x2 $low
            stack 2 6 $far_x1 $high $far_x2 [expr {$link_y1 + $topmetal}]
            set output_y $link_y1
        } else {
            # Q column, C under R
            set low [tap $r_name R2 $r_width $far_x1 $far_x2 -1]
            set high [tap $r_name R1 $r_width $near_x1 $near_x2 1]
            stack 2 6 $far_x1 [expr {$link_y2 - $topmetal}] $far_x2 $low
            stack 2 5 $near_x1 $high $near_x2 [expr {$column_y2 + $bus}]
            set output_y [expr {$c_y + $c_h / 2.0}]
        }

        # output from the link to the top edge
        paint_box metal6 $far_x1 $output_y $far_x2 $top
        label_box $port metal6 $far_x1 [expr {$top - $output}] $far_x2 $top
    }

    # SHIELD
    paint_box metal6 [expr {-$topmetal / 2.0}] $column_y1 [expr {$topmetal / 2.0}] [expr {$rail + $bias}]
    stack 5 6 [expr {-$topmetal / 2.0}] $rail [expr {$topmetal / 2.0}] [expr {$rail + $bias}]

    # BIAS
    paint_box metal5 [expr {-$side - $bias / 2.0}] $rail [expr {$side + $bias / 2.0}] [expr {$rail + $bias}]
    label_box BIAS metal5 [expr {-$side - $bias / 2.0}] $rail [expr {-$side + $bias / 2.0}] [expr {$rail + $bias}]
    foreach {name sign} {RBP -1 RBN 1} {
        set x [expr {$sign * $side}]
        set y1 [expr {$block_y1 + ($block_h - $bias_h) / 2.0}]
        set y2 [expr {$y1 + $bias_h}]
        place $name [expr {$x - $bias_w / 2.0}] $y1
        set low [lindex [terminal $name R2] 1]
        set high [lindex [terminal $name R1] 1]
        set x1 [expr {$x - $bias / 2.0}]
        set x2 [expr {$x + $bias / 2.0}]
        stack 2 5 $x1 $high $x2 [expr {$y2 + $bias}]
        paint_box metal5 $x1 $high $x2 $rail
        stack 2 5 $x1 [expr {$y1 - $bias}] $x2 $low
        set block_edge [expr {$sign * ($block_gap / 2.0 + $block_w)}]
        paint_box metal5 [expr {min($x, $block_edge)}] [expr {$y1 - $bias}] [expr {max($x, $block_edge)}] $low
    }

    write_gds polyphase
}

finish polyphase
