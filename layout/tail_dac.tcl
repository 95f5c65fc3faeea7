set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]
set park_y -500      ;# generated devices wait below the cell, clear of the array

# WIRES
# Widths follow the DC limits in the kit's tech LEF (Metal2 to Metal5 2 mA/um, 0.4 mA a
# via). COM, TAILS and TAILX carry the whole full scale of up to 4.3 mA.
set ring 1.0         ;# substrate ring and tie strip, Metal1 over psc
set ring_space 1.0   ;# from a ring to the nearest device
set row_gap 0.5      ;# between rows of unit sources
set column_gap 0.5   ;# between columns of unit sources
set track 0.7        ;# drain tracks over each column, Metal3, two vias wide
set cuts 0.62        ;# via region that holds two cuts side by side
set gate_track 0.4   ;# IREF track over the gate contacts of each column, Metal3
set trunk_space 0.4  ;# between the drain trunks, Metal4
set line 0.3         ;# control lines, Metal2
set line_pitch 0.7
set switch_gap 1.5   ;# between neighbouring switches
set com 6.0          ;# COM riser from the bit switches to the quadrant switches, Metal4 and Metal5
set tail 6.0         ;# TAILS and TAILX to the top edge, Metal3 and Metal4
set well_space 2.0   ;# from the inverter's n-well to the quadrant switch
set gap 0.6          ;# clearance between neighbouring wires
set wide_space 0.25  ;# beside a Metal2 to Metal5 wire wider than 0.39 um
set mesh_space 0.3   ;# between the VSS mesh and the drain trunks and drops
set top_pad 1.3      ;# least Metal5 pad that holds a TopVia1 within the stack's insets
set portion 40       ;# percent of a switch finger's height that holds its source or drain vias

# UNIT ARRAY
# The 8 x 8 units take a quarter of the bits 2 to 5 in each quadrant, mirrored, so that
# each bit has its centroid at the centre. This is the lower left quadrant, top row first;
# C marks the four centre places.
set quadrant {
    {4 5 2 C}
    {5 3 5 4}
    {4 5 3 5}
    {5 4 5 5}
}

# Bit of the unit at an active place, or REF for the mirror's diode
proc unit_bit {i j} {
    global quadrant
    set x [expr {$i < 4 ? $i : 7 - $i}]
    set y [expr {$j < 4 ? $j : 7 - $j}]
    set bit [lindex $quadrant [expr {3 - $y}] $x]
    if {$bit ne "C"} {
        return $bit
    }
    return [dict get {3,3 1 4,4 1 3,4 REF 4,3 0} $i,$j]
}

proc via {level x1 y1 x2 y2} {
    paint_box via$level $x1 $y1 $x2 $y2
}

# Centres of the unit at column c and row r, the dummies included
proc column_x {c} {
    global grid
    dict with grid {
        return [expr {$x1 + $dx / 2.0 + $c * $pitch_x}]
    }
}

proc row_y {r} {
    global grid
    dict with grid {
        return [expr {$y1 + $dy / 2.0 + $r * $pitch_y}]
    }
}

# TopMetal1 stacks along a Metal4 strip of the VSS mesh, between the drain drops that
# cross it
proc rise {y1 y2 drops width} {
    global mesh_space top_pad
    set x $mesh_space
    foreach drop [lsort -real -index 0 $drops] {
        lassign $drop drop_x1 drop_x2
        if {$drop_x1 - $mesh_space - $x >= $top_pad} {
            stack 4 6 $x $y1 [expr {$drop_x1 - $mesh_space}] $y2
        }
        set x [expr {max($x, $drop_x2 + $mesh_space)}]
    }
    stack 4 6 $x $y1 [expr {$width - $mesh_space}] $y2
}


proc build {} {
    global here out sizing ring ring_space row_gap column_gap track gate_track trunk_space line line_pitch
    global switch_gap com tail well_space gap portion grid cuts wide_space mesh_space

    source build/sizing.tcl
    file mkdir $out
    file delete $out/tail_dac_magic.gds $out/tail_dac.gds

    if {$sizing(dac.bits) != 6} {
        error "the unit array is drawn for 6 bits, not $sizing(dac.bits)"
    }
    set unit_w $sizing(dac.unit.w_um)
    set finger $sizing(dac.switch.finger_um)

    load tail_dac
    box 0 0 0 0

    # UNIT SOURCE
    # One unit is generated and placed 100 times, each turned a quarter right, so that its
    # drain strip runs along the top of its row, its source along the bottom and its gate
    # contact at the right end.
    generate UNIT sg13_lv_nmos w $unit_w l $sizing(dac.unit.l_um) nf 1 guard 0 topc 1 botc 0
    set unit_cell [instance list celldef]
    delete
    box 0 0 0 0
    getcell $unit_cell 90 child 0 0 parent 0 0
    identify PROBE
    select cell PROBE
    lassign [box values] x1 y1 x2 y2
    set unit_dx [expr {$x2 - $x1}]
    set unit_dy [expr {$y2 - $y1}]
    lassign [terminal PROBE D] drain_x drain_y
    lassign [terminal PROBE S] - source_y
    lassign [terminal PROBE G] gate_x gate_y
    select cell PROBE
    delete

    set pitch_x [expr {$unit_dx + $column_gap}]
    set pitch_y [expr {$unit_dy + $row_gap}]
    set array_x1 [expr {$ring + $ring_space}]
    set array_y1 [expr {$ring + $ring_space}]
    set array_x2 [expr {$array_x1 + 10 * $pitch_x - $column_gap}]
    set array_y2 [expr {$array_y1 + 10 * $pitch_y - $row_gap}]
    set grid [dict create x1 $array_x1 y1 $array_y1 dx $unit_dx dy $unit_dy pitch_x $pitch_x pitch_y $pitch_y]

    # Tracks over a column: VSS, then N5 down to N0, between the bar ends and the gate track
    set bar_half [expr {$unit_w / 2.0 - 0.03}]
    set first [expr {$drain_x - $unit_w / 2.0 + 0.5}]
    set last [expr {$gate_x - $gate_track / 2.0 - 0.4 - $track / 2.0}]
    set slot_pitch [expr {($last - $first) / 6.0}]
    if {$slot_pitch < $track + 0.3} {
        error "the unit is too short ($unit_w um) for seven tracks over it"
    }
    foreach net {VSS N5 N4 N3 N2 N1 N0} index {0 1 2 3 4 5 6} {
        dict set slot $net [expr {$first + $index * $slot_pitch}]
    }
    # The VSS track fills the room from the gate track of the column before to the N5 track.
    set vss_x1 [expr {$gate_x + $gate_track / 2.0 + $wide_space - $pitch_x}]
    set vss_x2 [expr {[dict get $slot N5] - $track / 2.0 - $wide_space}]
    set source_x1 [expr {max($vss_x1, $drain_x - $bar_half) + 0.05}]
    set source_x2 [expr {$vss_x2 - 0.05}]

    # UNITS
    set active_y1 [expr {[row_y 1] - $unit_dy / 2.0}]
    set active_y2 [expr {[row_y 8] + $unit_dy / 2.0}]
    for {set c 0} {$c < 10} {incr c} {
        set nets {}
        for {set r 0} {$r < 10} {incr r} {
            set x [column_x $c]
            set y [row_y $r]
            getcell $unit_cell 90 child 0 0 parent [um $x] [um $y]
            identify U${c}_$r
            set dummy [expr {$c == 0 || $c == 9 || $r == 0 || $r == 9}]
            set bit [expr {$dummy ? "DUMMY" : [unit_bit [expr {$c - 1}] [expr {$r - 1}]]}]
            set bar_x2 [expr {$x + $drain_x + $bar_half}]
            set gx [expr {$x + $gate_x}]
            set gy [expr {$y + $gate_y}]
            set dy [expr {$y + $drain_y}]
            set sy [expr {$y + $source_y}]
            set sx [expr {$x + [dict get $slot VSS]}]
            via 2 [expr {$x + $source_x1}] [expr {$sy - 0.1}] [expr {$x + $source_x2}] [expr {$sy + 0.1}]
            if {$bit eq "DUMMY"} {
                # drain, gate and source on VSS
                via 2 [expr {$sx - $cuts / 2.0}] [expr {$dy - 0.1}] [expr {$sx + $cuts / 2.0}] [expr {$dy + 0.1}]
                paint_box metal2 [expr {$bar_x2 - 0.5}] [expr {$sy - 0.1}] [expr {$gx + 0.145}] [expr {$sy + 0.1}]
                paint_box metal2 [expr {$gx - 0.145}] [expr {$sy - 0.1}] [expr {$gx + 0.145}] $gy
            } elseif {$bit eq "REF"} {
                # the mirror's diode, drain to gate
                paint_box metal2 [expr {$bar_x2 - 0.5}] [expr {$dy - 0.1}] [expr {$gx + 0.145}] [expr {$dy + 0.1}]
                paint_box metal2 [expr {$gx - 0.145}] $gy [expr {$gx + 0.145}] [expr {$dy + 0.1}]
                via 2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
            } else {
                set nx [expr {$x + [dict get $slot N$bit]}]
                via 2 [expr {$nx - $cuts / 2.0}] [expr {$dy - 0.1}] [expr {$nx + $cuts / 2.0}] [expr {$dy + 0.1}]
                via 2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
                dict set nets N$bit 1
            }
        }
        dict set column_nets $c [dict keys $nets]
    }

    # SUBSTRATE RING AND TIE STRIP
    # The ring runs round the whole cell, and a strip closes it over the array.
    set strip_y1 [expr {$array_y2 + $ring_space}]
    set strip_y2 [expr {$strip_y1 + $ring}]

    # COLUMN TRACKS
    # VSS runs from the ring to the tie strip, each drain track over the active rows.
    for {set c 0} {$c < 10} {incr c} {
        set x1 [expr {[column_x $c] + $vss_x1}]
        set x2 [expr {[column_x $c] + $vss_x2}]
        paint_box metal3 $x1 0 $x2 $strip_y2
        stack 1 3 $x1 0 $x2 $ring
        stack 1 3 $x1 $strip_y1 $x2 $strip_y2
        dict set vss_tracks $c [list $x1 $x2]
        foreach net [dict get $column_nets $c] {
            set x [expr {[column_x $c] + [dict get $slot $net]}]
            paint_box metal3 [expr {$x - $track / 2.0}] $active_y1 [expr {$x + $track / 2.0}] $active_y2
        }
        if {$c >= 1 && $c <= 8} {
            set x [expr {[column_x $c] + $gate_x}]
            paint_box metal3 [expr {$x - $gate_track / 2.0}] $active_y1 [expr {$x + $gate_track / 2.0}] $active_y2
        }
    }

    # IREF leaves at the bottom edge on the gate track of the centre column.
    set iref_x [expr {[column_x 4] + $gate_x}]
    paint_box metal3 [expr {$iref_x - $gate_track / 2.0}] 0 [expr {$iref_x + $gate_track / 2.0}] $active_y1
    label_box IREF metal3 [expr {$iref_x - $gate_track / 2.0}] 0 [expr {$iref_x + $gate_track / 2.0}] $ring

    # SWITCHES
    set bit_fingers [lmap bit {0 1 2 3 4 5} {expr {$sizing(dac.bit.fingers0) << $bit}}]
    set vias [list viasrc +$portion viadrn -$portion]
    foreach bit {0 1 2 3 4 5} nf $bit_fingers {
        lassign [generate MB$bit sg13_lv_nmos w $finger l $sizing(dac.switch.l_um) nf $nf guard 0 topc 0 botc 1 {*}$vias] width height
        dict set size MB$bit $width
    }
    foreach name {MQS MQX} {
        lassign [generate $name sg13_lv_nmos w $sizing(dac.quad.finger_um) l $sizing(dac.switch.l_um) nf $sizing(dac.quad.fingers) guard 0 topc 0 botc 1 {*}$vias] quad_w quad_h
    }
    lassign [generate MIN sg13_lv_nmos w $sizing(dac.inv.n_w_um) l $sizing(dac.inv.l_um) nf 1 guard 0 topc 0 botc 1] min_w min_h
    lassign [generate MIP sg13_lv_pmos w $sizing(dac.inv.p_w_um) l $sizing(dac.inv.l_um) nf 1 guard 1 topc 1 botc 1] mip_w mip_h

    # LEVELS
    # From the tie strip up: the bit lines, the bit switches, the select lines, the
    # quadrant switches and the top of the ring
    set channel_y1 [expr {$strip_y2 + $gap}]
    set bit_y1 [expr {$channel_y1 + 6 * $line_pitch + $gap}]
    set bit_y2 [expr {$bit_y1 + $height}]
    set select_y1 [expr {$bit_y2 + $gap}]
    set s_y [expr {$select_y1 + 1.5 * $line_pitch}]
    set sb_y [expr {$select_y1 + 0.5 * $line_pitch}]
    set quad_y1 [expr {$select_y1 + 2 * $line_pitch + $gap}]
    set quad_y2 [expr {$quad_y1 + $quad_h}]
    set top [expr {max($quad_y2, $quad_y1 + $mip_h) + $ring_space + $ring}]

    # The quadrant switches stand mirrored about their centre line, the inverter beyond MQX.
    set row_width [expr {2 * $quad_w + $switch_gap + $well_space + $min_w + $switch_gap + $mip_w}]
    set bit_width [expr {[tcl::mathop::+ {*}[dict values $size]] + 5 * $switch_gap}]
    set width [expr {max($array_x2 + $ring_space + $ring, 2 * ($ring + $ring_space) + max($row_width, $bit_width))}]
    set middle [expr {$ring + $ring_space + $quad_w + $switch_gap / 2.0}]

    # BIT SWITCHES
    # Each has its source vias (N) in the lower part of its fingers and its drain vias (COM)
    # in the upper part, each joined by a Metal2 bar under a Metal3 plate.
    set x [expr {$ring + $ring_space}]
    foreach bit {0 1 2 3 4 5} {
        place MB$bit $x $bit_y1
        set x [expr {$x + [dict get $size MB$bit] + $switch_gap}]
    }

    set com_x1 {}
    set com_x2 {}
    foreach bit {0 1 2 3 4 5} nf $bit_fingers {
        set xs [strips MB$bit $nf]
        lassign [terminal MB$bit D0] - centre
        lassign [parts $centre $finger] low_y1 low_y2 high_y1 high_y2
        set x1 [expr {[lindex $xs 0] - 0.1}]
        set x2 [expr {[lindex $xs end] + 0.1}]
        stack 2 3 $x1 $low_y1 $x2 $low_y2
        stack 2 4 $x1 $high_y1 $x2 $high_y2
        lappend com_x1 $x1
        lappend com_x2 $x2
        dict set plate MB$bit [list $x1 $low_y1 $x2 $low_y2]

        # gates on one Metal1 bar, fed from the line below. A Metal2 bar over the gate vias
        # keeps their pads above the least Metal2 area.
        set g0 [terminal MB$bit G0]
        set gl [terminal MB$bit G[expr {$nf - 1}]]
        set gy [lindex $g0 1]
        paint_box metal1 [expr {[lindex $g0 0] - 0.215}] [expr {$gy - 0.105}] [expr {[lindex $gl 0] + 0.215}] [expr {$gy + 0.105}]
        paint_box metal2 [expr {[lindex $g0 0] - 0.1}] [expr {$gy - 0.145}] [expr {[lindex $gl 0] + 0.1}] [expr {$gy + 0.145}]
        # MB0's line is the nearest to the switches, so that no line crosses another's feed
        set ly [expr {$channel_y1 + (5.5 - $bit) * $line_pitch}]
        set gx [lindex $g0 0]
        paint_box metal2 [expr {$gx - $line / 2.0}] [expr {$ly - $line / 2.0}] [expr {$gx + $line / 2.0}] $gy
        paint_box metal2 0 [expr {$ly - $line / 2.0}] [expr {$gx + $line / 2.0}] [expr {$ly + $line / 2.0}]
        label_box D$bit metal2 0 [expr {$ly - $line / 2.0}] $ring [expr {$ly + $line / 2.0}]
    }
    set com_y1 $high_y1
    set com_y2 $high_y2
    stack 4 5 [lindex $com_x1 0] $com_y1 [lindex $com_x2 end] $com_y2

    # DRAIN TRUNKS AND DROPS
    # A Metal4 trunk for each bit over the active rows takes the bit's column tracks, and a
    # Metal5 drop takes it up to the source plate of its switch. IREF has a trunk over the
    # gate tracks. Each trunk is as wide as its current asks. A VSS strap among them, by the
    # mirror's diode, is the middle tap of the VSS mesh.
    set trunks {IREF 0.6 N0 0.8 N1 0.8 N2 0.9 N3 1.2 VSS 1.4 N4 2.0 N5 3.0}
    set total [expr {[tcl::mathop::+ {*}[dict values $trunks]] + ([dict size $trunks] - 1) * $trunk_space}]
    if {$total > $active_y2 - $active_y1} {
        error "the drain trunks ($total um) do not fit over the active rows"
    }
    set y [expr {([row_y 1] + [row_y 8] - $total) / 2.0}]
    set band_y1 $y
    set band_y2 [expr {$y + $total}]
    set drops {}
    dict for {net trunk_w} $trunks {
        set y1 $y
        set y2 [expr {$y + $trunk_w}]
        set y [expr {$y2 + $trunk_space}]
        if {$net eq "VSS"} {
            set strap [list $y1 $y2 $drops]
            continue
        }
        set xs {}
        for {set c 1} {$c <= 8} {incr c} {
            if {$net eq "IREF"} {
                set x [expr {[column_x $c] + $gate_x}]
                via 3 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
                lappend xs [expr {$x - $gate_track / 2.0}] [expr {$x + $gate_track / 2.0}]
            } elseif {$net in [dict get $column_nets $c]} {
                set x [expr {[column_x $c] + [dict get $slot $net]}]
                via 3 [expr {$x - $cuts / 2.0}] [expr {$y1 + 0.05}] [expr {$x + $cuts / 2.0}] [expr {$y2 - 0.05}]
                lappend xs [expr {$x - $track / 2.0}] [expr {$x + $track / 2.0}]
            }
        }
        if {$net ne "IREF"} {
            set bit [string index $net 1]
            lassign [dict get $plate MB$bit] x1 plate_y1 x2 plate_y2
            set x [expr {($x1 + $x2) / 2.0}]
            set drop_x1 [expr {$x - $trunk_w / 2.0}]
            set drop_x2 [expr {$x + $trunk_w / 2.0}]
            paint_box metal5 $drop_x1 $y1 $drop_x2 $plate_y2
            stack 4 5 $drop_x1 $y1 $drop_x2 $y2
            stack 3 5 $drop_x1 $plate_y1 $drop_x2 $plate_y2
            # The label names the piece that the dac bench reads as N<b>, where the drop
            # lands on the sources of the bit switch.
            label_box $net metal3 $drop_x1 $plate_y1 $drop_x2 $plate_y2
            lappend xs $drop_x1 $drop_x2
            lappend drops [list $drop_x1 $drop_x2]
        }
        paint_box metal4 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    }

    # QUADRANT SWITCHES
    # MQS and MQX are mirror images about the centre line, with COM vias in the lower part
    # of the fingers and TAILS or TAILX vias in the upper part.
    place MQS [expr {$middle - $switch_gap / 2.0 - $quad_w}] $quad_y1
    place MQX [expr {$middle + $switch_gap / 2.0}] $quad_y1
    set nf $sizing(dac.quad.fingers)
    foreach {name port gate_net} {MQS TAILS SB MQX TAILX S} {
        set xs [strips $name $nf]
        lassign [terminal $name D0] - centre
        lassign [parts $centre $sizing(dac.quad.finger_um)] low_y1 low_y2 high_y1 high_y2
        set x1 [expr {[lindex $xs 0] - 0.1}]
        set x2 [expr {[lindex $xs end] + 0.1}]
        stack 2 4 $x1 $low_y1 $x2 $low_y2
        stack 2 4 $x1 $high_y1 $x2 $high_y2
        set x [expr {($x1 + $x2) / 2.0}]
        stack 3 4 [expr {$x - $tail / 2.0}] $high_y1 [expr {$x + $tail / 2.0}] $top
        label_box $port metal3 [expr {$x - $tail / 2.0}] [expr {$top - $ring}] [expr {$x + $tail / 2.0}] $top

        # gates on Metal1 and Metal2 bars, fed at the end nearest the centre line
        set g0 [terminal $name G0]
        set gl [terminal $name G[expr {$nf - 1}]]
        set gy [lindex $g0 1]
        paint_box metal1 [expr {[lindex $g0 0] - 0.215}] [expr {$gy - 0.105}] [expr {[lindex $gl 0] + 0.215}] [expr {$gy + 0.105}]
        paint_box metal2 [expr {[lindex $g0 0] - 0.1}] [expr {$gy - 0.145}] [expr {[lindex $gl 0] + 0.1}] [expr {$gy + 0.145}]
        if {$name eq "MQS"} {
            set gx [lindex $gl 0]
            set ly $sb_y
        } else {
            set gx [lindex $g0 0]
            set ly $s_y
        }
        paint_box metal2 [expr {$gx - $line / 2.0}] [expr {$ly - $line / 2.0}] [expr {$gx + $line / 2.0}] $gy
        dict set select $gate_net $gx
    }
    set quad_low_y1 $low_y1
    set quad_low_y2 $low_y2

    # COM
    # Metal5 doubles the Metal4 of the bars and the riser, since the whole full scale runs
    # along them.
    stack 4 5 [expr {$middle - $quad_w - $switch_gap / 2.0}] $quad_low_y1 [expr {$middle + $quad_w + $switch_gap / 2.0}] $quad_low_y2
    stack 4 5 [expr {$middle - $com / 2.0}] $com_y1 [expr {$middle + $com / 2.0}] $quad_low_y2
    # The label names the piece that the dac bench reads as COM, where the drains of the
    # bit switches meet the riser.
    label_box COM metal5 [expr {$middle - $com / 2.0}] $com_y1 [expr {$middle + $com / 2.0}] $com_y2

    # INVERTER
    # MIN and then MIP beyond MQX, gates at the bottom on S. Their drains meet on Metal3
    # and drop to SB. MIN's source rises on Metal1 to the ring, and MIP's source and well
    # tie leave as VDDL on Metal2.
    set x [expr {$middle + $switch_gap / 2.0 + $quad_w + $well_space}]
    place MIN $x $quad_y1
    place MIP [expr {$x + $min_w + $switch_gap}] $quad_y1
    set right [expr {$width - $ring}]
    lassign [terminal MIN D] nd_x nd_y
    lassign [terminal MIN S] ns_x ns_y
    lassign [terminal MIN G] ng_x ng_y
    lassign [terminal MIP D] pd_x pd_y
    lassign [terminal MIP S] ps_x ps_y
    lassign [terminal MIP G] pg_x pg_y
    # MIP has a gate contact at each end, since its pSD must pass the gate's ends by 0.3 um.
    # The label names the upper one, whose Metal2 pad is widened to the least area.
    paint_box metal2 [expr {$pg_x - 0.1}] [expr {$pg_y - 0.145}] [expr {$pg_x + 0.1}] [expr {$pg_y + 0.6}]
    set pg_y [expr {2 * $pd_y - $pg_y}]
    select cell MIP
    lassign [box values] - - mip_x2

    via 2 [expr {$nd_x - 0.1}] [expr {$nd_y - 0.1}] [expr {$nd_x + 0.1}] [expr {$nd_y + 0.1}]
    via 2 [expr {$pd_x - 0.1}] [expr {$pd_y - 0.1}] [expr {$pd_x + 0.1}] [expr {$pd_y + 0.1}]
    paint_box metal3 [expr {$nd_x - 0.15}] [expr {min($nd_y, $pd_y) - 0.15}] [expr {$pd_x + 0.15}] [expr {max($nd_y, $pd_y) + 0.15}]
    paint_box metal3 [expr {$nd_x - 0.15}] [expr {$sb_y - $line / 2.0}] [expr {$nd_x + 0.15}] $nd_y
    via 2 [expr {$nd_x - 0.1}] [expr {$sb_y - 0.1}] [expr {$nd_x + 0.1}] [expr {$sb_y + 0.1}]

    foreach gx [list $ng_x $pg_x] gy [list $ng_y $pg_y] {
        paint_box metal2 [expr {$gx - 0.1}] [expr {$s_y - $line / 2.0}] [expr {$gx + 0.1}] $gy
    }

    paint_box metal1 [expr {$ns_x - 0.13}] $ns_y [expr {$ns_x + 0.13}] $top

    # The n-well's guard ring lies 0.46 um inside the generated cell's box.
    set guard_x [expr {$mip_x2 - 0.46}]
    paint_box metal1 $ps_x [expr {$ps_y - 0.15}] [expr {$guard_x + 0.08}] [expr {$ps_y + 0.15}]
    paint_box metal2 [expr {$ps_x - 0.1}] [expr {$ps_y - 0.15}] $width [expr {$ps_y + 0.15}]
    label_box VDDL metal2 $right [expr {$ps_y - 0.15}] $width [expr {$ps_y + 0.15}]

    # SELECT LINES
    # S comes in from the right edge to MQX and the inverter's gates, SB runs from the
    # inverter to MQS.
    paint_box metal2 [dict get $select S] [expr {$s_y - $line / 2.0}] $width [expr {$s_y + $line / 2.0}]
    label_box S metal2 $right [expr {$s_y - $line / 2.0}] $width [expr {$s_y + $line / 2.0}]
    paint_box metal2 [expr {[dict get $select SB] - $line / 2.0}] [expr {$sb_y - $line / 2.0}] [expr {$nd_x + 0.15}] [expr {$sb_y + $line / 2.0}]

    # RING
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring 0 [expr {$top - $ring}] $width $top \
                               0 0 $ring $top $right 0 $width $top 0 $strip_y1 $width $strip_y2] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psd $x1 $y1 $x2 $y2
        paint_box psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # VSS MESH
    # Each column's VSS track reaches a Metal4 bus below the drain trunks, the strap among
    # them and a Metal4 rail above them, and all three join a TopMetal1 plate over the
    # array. The plate takes the return to the VSS port at the middle of the bottom edge, so
    # that the units see the same source potential on either side of the centre.
    set bus_y2 [expr {$band_y1 - $mesh_space}]
    set rail_y1 [expr {$band_y2 + $mesh_space}]
    lassign $strap strap_y1 strap_y2 strap_drops
    stack 4 6 0 0 $width $bus_y2
    paint_box metal4 0 $strap_y1 $width $strap_y2
    paint_box metal4 0 $rail_y1 $width $strip_y2
    dict for {c xs} $vss_tracks {
        lassign $xs x1 x2
        stack 3 4 $x1 0 $x2 $bus_y2
        stack 3 4 $x1 $strap_y1 $x2 $strap_y2
        stack 3 4 $x1 $rail_y1 $x2 $strip_y2
    }
    rise $strap_y1 $strap_y2 $strap_drops $width
    rise $rail_y1 $strip_y2 $drops $width
    paint_box metal6 0 0 $width $strip_y2
    label_box VSS metal6 [expr {$width / 2.0 - 1.0}] 0 [expr {$width / 2.0 + 1.0}] $ring

    write_gds tail_dac
}

finish tail_dac
