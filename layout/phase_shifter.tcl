set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]

# WIRES
# A tail carries up to 4.4 mA, so each tail route runs on Metal3, Metal4 and Metal5 at once.
set margin 2.0       ;# left of XDACI, for the control pins
set lane 14.0        ;# between the polyphase and each DAC, for the control lines and a tail's detour
set side_lane 10.0   ;# between XDACQ and the reference, for D_Q, IREF and IREF_B
set column_gap 8.0   ;# between the reference and the bias, for the IREF routes
set channel 10.0     ;# control channel under the DACs and the polyphase
set tail 6.0         ;# tail routes, Metal3 to Metal5
set tail_space 1.0   ;# between the two tail routes of one DAC
set line 0.3         ;# control lines, Metal2
set line_pitch 0.8
set logic_supply 1.0 ;# VDDL, Metal2
set iref 0.5         ;# IREF routes, Metal3 and Metal4
set load 4.0         ;# LOADP and LOADN to the top edge, TopMetal1
set output 2.0       ;# OUTP and OUTN to the top edge, TopMetal1
set supply 4.0       ;# VCC, Metal3
set ground_bus 7.0   ;# VSS bus along the bottom, TopMetal2
set strap 3.0        ;# VSS strap from a lane to the vga's ring, Metal1
set gap 0.6          ;# clearance between neighbouring wires
set jumper 2.0       ;# IP and QP over IN and QN, TopMetal2
set meander_legs 28  ;# legs of IREF_Q's meander

# CELL COPIES
# The cells hold subcells of the same names, such as the npn13G2 PCell and Magic's device
# cells. Each cell is read from a copy whose subcells carry the cell's name in front, so
# that Magic never merges two different subcells of one name.
proc renamed_copy {cell source target} {
    set channel [open $source rb]
    set data [read $channel]
    close $channel
    set records {}
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4} {
            break
        }
        set record [string range $data $offset [expr {$offset + $length - 1}]]
        # STRNAME and SNAME
        if {$type == 0x06 || $type == 0x12} {
            set name [string trimright [string range $record 4 end] \0]
            if {$name ne $cell} {
                set name ${cell}_$name
            }
            if {[string length $name] % 2} {
                append name \0
            }
            set record [binary format Sucucu [expr {[string length $name] + 4}] $type $datatype]$name
        }
        lappend records $record
        incr offset $length
    }
    set channel [open $target wb]
    puts -nonewline $channel [join $records ""]
    close $channel
}

# Box of a label in a placed cell, in um
proc pin {name port} {
    findlabel $name/$port
    return [box values]
}

# Box of a placed cell, with a margin of up to 0.1 um
proc bounds {name} {
    select cell $name
    return [box values]
}

# The same box reflected about the centre line
proc mirrored {x1 y1 x2 y2} {
    return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# VIAS
# Magic centres the cuts of a via area in it, and it redraws the areas near subcells (its
# halo is the seal ring's 22.8 um) with their parts clipped, so a large via area comes out
# as two arrays that overlap. Every via is therefore drawn as its own square of one cut.
# Square and gap of each via level, and the inset from the edge of the metals
array set cut_square {1 0.2 2 0.2 3 0.2 4 0.2 5 0.62 6 1.9}
array set cut_gap {1 0.29 2 0.29 3 0.29 4 0.29 5 0.42 6 0.2}
array set cut_inset {1 0.05 2 0.05 3 0.05 4 0.05 5 0.32 6 0}

proc cuts {level x1 y1 x2 y2} {
    global cut_square cut_gap cut_inset
    set size $cut_square($level)
    set pitch [expr {$size + $cut_gap($level)}]
    set inset $cut_inset($level)
    set columns [expr {int(floor(($x2 - $x1 - 2 * $inset + $cut_gap($level)) / $pitch + 1e-6))}]
    set rows [expr {int(floor(($y2 - $y1 - 2 * $inset + $cut_gap($level)) / $pitch + 1e-6))}]
    set left [expr {round(($x1 + $x2 - $columns * $pitch + $cut_gap($level)) / 2.0 * 200) / 200.0}]
    set bottom [expr {round(($y1 + $y2 - $rows * $pitch + $cut_gap($level)) / 2.0 * 200) / 200.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$left + $i * $pitch}]
            set y [expr {$bottom + $j * $pitch}]
            paint_box via$level $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
}

# Metals low to high over one box, with cuts between each pair
proc tower {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        paint_box metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        cuts $level $x1 $y1 $x2 $y2
    }
}

# Metals low to high over one box, without cuts
proc metals {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        paint_box metal$level $x1 $y1 $x2 $y2
    }
}

# Paint a box on the I side and its mirror image on the Q side
proc both {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer {*}[mirrored $x1 $y1 $x2 $y2]
}

proc both_metals {low high x1 y1 x2 y2} {
    metals $low $high $x1 $y1 $x2 $y2
    metals $low $high {*}[mirrored $x1 $y1 $x2 $y2]
}

proc both_cuts {level x1 y1 x2 y2} {
    cuts $level $x1 $y1 $x2 $y2
    cuts $level {*}[mirrored $x1 $y1 $x2 $y2]
}

# Stop when the Q side of a cell is not the mirror image of its I side
proc check_mirror {i_box q_box what} {
    foreach a [mirrored {*}$i_box] b $q_box {
        if {abs($a - $b) > 0.003} {
            error "$what is not the mirror image of its I side: $i_box against $q_box"
        }
    }
}

# A Metal4 line from x1 leftwards to x2 on centre y, with an even number of legs that each
# rise by rise, at a pitch of two widths from x1 on
proc meander {x1 x2 y width legs rise} {
    set half [expr {$width / 2.0}]
    set pitch [expr {2 * $width}]
    set x $x1
    set level $y
    for {set k 0} {$k < $legs} {incr k} {
        set leg [expr {$x1 - ($k + 1) * $pitch}]
        paint_box metal4 $leg [expr {$level - $half}] $x [expr {$level + $half}]
        paint_box metal4 $leg [expr {$y - $half}] [expr {$leg + $width}] [expr {$y + $rise + $half}]
        set level [expr {$k % 2 ? $y : $y + $rise}]
        set x [expr {$leg + $width}]
    }
    paint_box metal4 $x2 [expr {$level - $half}] $x [expr {$level + $half}]
}

proc build {} {
    global here out margin lane side_lane column_gap channel tail tail_space line line_pitch
    global logic_supply iref load output supply ground_bus strap gap meander_legs jumper npn

    file mkdir $out
    file delete $out/phase_shifter_magic.gds $out/phase_shifter.gds

    gds readonly true
    foreach cell {vga polyphase tail_dac current_reference base_bias} {
        renamed_copy $cell $out/$cell.gds $out/phase_shifter_$cell.gds
        gds read $out/phase_shifter_$cell.gds
    }

    load phase_shifter
    box 0 0 0 0

    # PLACEMENT
    # x = 0 is the vga's centre line. The polyphase and the DACs stand on the channel, the
    # vga stands on the tail routes over them, and XDACQ is the mirror image of XDACI.
    # Edges that must be exact come from the cells' labels, since the box of a selected
    # instance has a margin.
    getcell polyphase child 0 0 parent 0 [um $channel]
    identify XPOLY
    set poly_x1 [lindex [pin XPOLY VSS] 0]
    set poly_top [lindex [pin XPOLY IP] 3]

    getcell tail_dac child 0 0 parent 0 [um $channel]
    identify XDACI
    set dac_width [expr {[lindex [pin XDACI S] 2] - [lindex [pin XDACI D0] 0]}]
    set dac_x [expr {$poly_x1 - $lane - $dac_width}]
    select cell XDACI
    move w [um [expr {-$dac_x}]]
    getcell tail_dac h child 0 0 parent [um [expr {-$dac_x}]] [um $channel]
    identify XDACQ
    set dac_right [lindex [pin XDACI S] 2]
    set dac_q_right [lindex [pin XDACQ D0] 2]

    # Tail levels: the lower route (TAILX) on the DACs' top edge, the upper one (TAILS) above
    # it, and the vga's bottom edge on the upper one
    lassign [pin XDACI TAILS] tails_x1 - tails_x2 dac_top
    lassign [pin XDACI TAILX] tailx_x1 - tailx_x2
    set lower_y1 $dac_top
    set lower_y2 [expr {$lower_y1 + $tail}]
    set upper_y1 [expr {$lower_y2 + $tail_space}]
    set upper_y2 [expr {$upper_y1 + $tail}]

    getcell vga child 0 0 parent 0 0
    identify XVGA
    lassign [pin XVGA TAIL_IS] - vga_bottom
    select cell XVGA
    move n [um [expr {$upper_y2 - $vga_bottom}]]
    set vga_x2 [expr {-[lindex [pin XVGA VSS] 0]}]
    set vga_top [lindex [bounds XVGA] 3]

    set column_x [expr {$dac_q_right + $side_lane}]
    getcell current_reference child 0 0 parent [um $column_x] [um $channel]
    identify XREF
    set ref_top [lindex [pin XREF IREF_I] 3]
    lassign [pin XREF VSS] x1 - x2
    set ref_right [expr {$x1 + $x2 - $column_x}]
    set bias_y [expr {$ref_top + $column_gap}]
    getcell base_bias child 0 0 parent [um $column_x] [um $bias_y]
    identify XBIAS
    set bias_right [lindex [bounds XBIAS] 2]

    foreach {i_name q_name i_port q_port} {
        XDACI XDACQ TAILS TAILS  XDACI XDACQ TAILX TAILX  XDACI XDACQ IREF IREF  XDACI XDACQ S S
        XDACI XDACQ VDDL VDDL  XVGA XVGA TAIL_IS TAIL_QS  XVGA XVGA TAIL_IX TAIL_QX  XVGA XVGA IP QP
        XVGA XVGA IN QN  XPOLY XPOLY IP QP  XPOLY XPOLY IN QN  XPOLY XPOLY RFP RFN
    } {
        check_mirror [pin $i_name $i_port] [pin $q_name $q_port] "$q_name $q_port"
    }

    # EDGES
    set left [expr {$dac_x - $margin}]
    set right [expr {max($ref_right, $bias_right) + $gap + $supply}]
    lassign [pin XBIAS VCC] - - - bias_top
    set top [expr {max($vga_top, $bias_top + $supply)}]

    # TAIL ROUTES
    # TAILS takes the upper route and TAILX the lower one, so that they never cross. TAILX
    # dips into the lane beside the polyphase by half the difference of the two direct
    # lengths, so that both routes have the same length on their centre lines.
    lassign [pin XVGA TAIL_IS] is_x1 - is_x2
    lassign [pin XVGA TAIL_IX] ix_x1 - ix_x2
    set tails_x [expr {($tails_x1 + $tails_x2) / 2.0}]
    set tailx_x [expr {($tailx_x1 + $tailx_x2) / 2.0}]
    set is_x [expr {($is_x1 + $is_x2) / 2.0}]
    set ix_x [expr {($ix_x1 + $ix_x2) / 2.0}]
    set detour [expr {($is_x - $tails_x) - ($ix_x - $tailx_x)}]
    set dip_y1 [expr {$dac_top - round($detour / 2.0 * 200) / 200.0}]

    set lane_x [expr {($dac_right + $poly_x1) / 2.0}]
    set dip_x1 [expr {$lane_x - $tail - $tail_space / 2.0}]
    set dip_x2 [expr {$lane_x + $tail + $tail_space / 2.0}]

    # Metal3 and Metal4 overlap the DACs' ports, which hold both. Metal5 joins at each end,
    # and at the vga all three come down to its Metal3 trunk.
    both_metals 3 5 $tails_x1 $dac_top $tails_x2 $upper_y2
    both_metals 3 4 $tails_x1 [expr {$dac_top - 0.5}] $tails_x2 $dac_top
    both_metals 3 5 $tails_x1 $upper_y1 $is_x2 $upper_y2
    both_cuts 4 $tails_x1 $dac_top $tails_x2 [expr {$dac_top + $tail}]
    both_cuts 3 [expr {$is_x2 - $tail}] $upper_y1 $is_x2 $upper_y2
    both_cuts 4 [expr {$is_x2 - $tail}] $upper_y1 $is_x2 $upper_y2

    both_metals 3 5 $tailx_x1 $lower_y1 [expr {$dip_x1 + $tail}] $lower_y2
    both_metals 3 4 $tailx_x1 [expr {$lower_y1 - 0.5}] $tailx_x2 $lower_y1
    both_metals 3 5 $dip_x1 $dip_y1 [expr {$dip_x1 + $tail}] $lower_y2
    both_metals 3 5 $dip_x1 $dip_y1 $dip_x2 [expr {$dip_y1 + $tail}]
    both_metals 3 5 [expr {$dip_x2 - $tail}] $dip_y1 $dip_x2 $lower_y2
    both_metals 3 5 [expr {$dip_x2 - $tail}] $lower_y1 [expr {$ix_x + $tail / 2.0}] $lower_y2
    both_cuts 4 $tailx_x1 $lower_y1 $tailx_x2 $lower_y2
    # The rise to TAIL_IX passes under IP, so it leaves out Metal5.
    both_metals 3 4 [expr {$ix_x - $tail / 2.0}] $lower_y1 [expr {$ix_x + $tail / 2.0}] $upper_y2
    both_cuts 4 [expr {$ix_x - $tail / 2.0}] $lower_y1 [expr {$ix_x + $tail / 2.0}] $lower_y2
    both_cuts 3 [expr {$ix_x - $tail / 2.0}] $lower_y1 [expr {$ix_x + $tail / 2.0}] $upper_y2

    # I/Q ROUTES
    # Each polyphase output goes up on TopMetal1 to its bus of the vga, over the tail routes,
    # and drops to Metal4 there on a pad tall enough for two TopVia1 cuts. Each bus is tapped
    # midway between the bases of the straight pair and its crossed twin, so that both see
    # the same bus resistance (Magic extracts none on a net of npn13G2 bases). The tap lies
    # where vga.tcl puts the devices: IP between QIS1 and QIX1 (0 and 2), IN between QIS2
    # and QIX2 (1 and 3). IP reaches its tap over IN on TopMetal2.
    source $out/vga_npn.tcl
    dict set tap IP [expr {([vga_base_x 0] + [vga_base_x 2]) / 2.0}]
    dict set tap IN [expr {([vga_base_x 1] + [vga_base_x 3]) / 2.0}]
    set width [expr {[lindex [pin XPOLY IP] 2] - [lindex [pin XPOLY IP] 0]}]
    set jog_y1 [expr {$poly_top + $gap}]
    set jog_y2 [expr {$jog_y1 + $jumper}]
    foreach port {IP IN} {
        lassign [pin XPOLY $port] x1 - x2 y1
        lassign [pin XVGA $port] - bus_y1 - bus_y2
        set middle [expr {($bus_y1 + $bus_y2) / 2.0}]
        set pad_y1 [expr {$middle - 1.2}]
        set pad_y2 [expr {$middle + 1.2}]
        set tap_x1 [expr {[dict get $tap $port] - $width / 2.0}]
        set tap_x2 [expr {$tap_x1 + $width}]
        if {$port eq "IP"} {
            both metal6 $x1 $y1 $x2 $jog_y2
            both metal7 [expr {min($x1, $tap_x1)}] $jog_y1 [expr {max($x2, $tap_x2)}] $jog_y2
            both_cuts 6 $x1 $jog_y1 $x2 $jog_y2
            both_cuts 6 $tap_x1 $jog_y1 $tap_x2 $jog_y2
            both metal6 $tap_x1 $jog_y1 $tap_x2 $pad_y2
        } else {
            both metal6 $x1 $y1 $x2 $pad_y2
            both metal6 [expr {min($x1, $tap_x1)}] $pad_y1 [expr {max($x2, $tap_x2)}] $pad_y2
        }
        both metal5 $tap_x1 $pad_y1 $tap_x2 $pad_y2
        both_cuts 4 $tap_x1 $bus_y1 $tap_x2 $bus_y2
        both_cuts 5 $tap_x1 $pad_y1 $tap_x2 $pad_y2
    }

    # RF INPUTS
    lassign [pin XPOLY RFP] x1 y1 x2
    both metal6 $x1 0 $x2 $y1
    label_box RFP metal6 $x1 0 $x2 [expr {$x2 - $x1}]
    label_box RFN metal6 {*}[mirrored $x1 0 $x2 [expr {$x2 - $x1}]]

    # OUTPUTS AND LOADS
    # OUTP and OUTN leave their stubs outwards and rise to the top edge. LOADP and LOADN rise
    # from their buses on TopMetal1 at mirror-image places inside the span of LOADN, each
    # from a pad along its bus that holds a row of TopVia1 cuts.
    foreach {port sign} {OUTP -1 OUTN 1} {
        lassign [pin XVGA $port] x1 y1 x2 y2
        set end [expr {$sign < 0 ? $x1 : $x2}]
        set far [expr {$end + $sign * $output}]
        paint_box metal6 [expr {min($end, $far)}] $y1 [expr {max($end, $far)}] $y2
        paint_box metal6 [expr {min($end, $far)}] $y1 [expr {max($end, $far)}] $top
        label_box $port metal6 [expr {min($end, $far)}] [expr {$top - $output}] [expr {max($end, $far)}] $top
    }
    set load_x1 9.0
    set load_x2 10.5
    foreach {port sign} {LOADP -1 LOADN 1} {
        lassign [pin XVGA $port] - y1 - y2
        lassign [lsort -real [list [expr {$sign * $load_x2}] [expr {$sign * ($load_x2 + $load)}]]] x1 x2
        paint_box metal6 $x1 $y1 $x2 $top
        label_box $port metal6 $x1 [expr {$top - $load}] $x2 $top
        lassign [lsort -real [list [expr {$sign * $load_x1}] [expr {$sign * ($load_x2 + $load)}]]] x1 x2
        paint_box metal6 $x1 $y1 $x2 $y2
        cuts 5 $x1 $y1 $x2 $y2
    }

    # CONTROL LINES
    # From the top of the channel down: S_I, VDDL, S_Q, then D_Q5 to D_Q0, all on Metal2, so
    # that each line from a lane further right passes under those from lanes to its left.
    # IREF_Q and IREF_I run on Metal3 over the same rows.
    set y [expr {$channel - $gap}]
    foreach {net width} [list S_I $line VDDL $logic_supply S_Q $line D_Q5 $line D_Q4 $line \
                             D_Q3 $line D_Q2 $line D_Q1 $line D_Q0 $line] {
        dict set row $net [list [expr {$y - $width}] $y]
        set y [expr {$y - $width - ($line_pitch - $line)}]
    }

    # S and VDDL of each DAC leave its inner edge and drop in its lane, S nearest the DAC.
    foreach {name port net offset width} [list XDACI S S_I 0.6 $line XDACI VDDL VDDL 1.5 $logic_supply \
                                               XDACQ S S_Q 0.6 $line XDACQ VDDL VDDL 1.5 $logic_supply] {
        lassign [pin $name $port] x1 y1 x2 y2
        if {$name eq "XDACI"} {
            set vx1 [expr {$x2 + $offset}]
            set vx2 [expr {$vx1 + $width}]
            paint_box metal2 [expr {$x2 - 0.5}] $y1 $vx2 $y2
        } else {
            set vx2 [expr {$x1 - $offset}]
            set vx1 [expr {$vx2 - $width}]
            paint_box metal2 $vx1 $y1 [expr {$x1 + 0.5}] $y2
        }
        lassign [dict get $row $net] line_y1 line_y2
        paint_box metal2 $vx1 $line_y1 $vx2 $y2
        dict lappend ends $net $vx2
    }

    # D_Q0 to D_Q5 leave the outer edge of XDACQ and drop in the side lane, D_Q5 nearest.
    foreach bit {5 4 3 2 1 0} k {0 1 2 3 4 5} {
        lassign [pin XDACQ D$bit] x1 y1 x2 y2
        set vx1 [expr {$x2 + $gap + $k * $line_pitch}]
        set vx2 [expr {$vx1 + $line}]
        lassign [dict get $row D_Q$bit] line_y1 line_y2
        paint_box metal2 [expr {$x2 - 0.5}] $y1 $vx2 $y2
        paint_box metal2 $vx1 $line_y1 $vx2 $y2
        dict lappend ends D_Q$bit $vx2
    }

    dict for {net range} $row {
        lassign $range y1 y2
        paint_box metal2 $left $y1 [tcl::mathfunc::max {*}[dict get $ends $net]] $y2
        label_box $net metal2 $left $y1 [expr {$left + 1.0}] $y2
    }

    # D_I0 to D_I5 come straight out of the outer edge of XDACI.
    for {set bit 0} {$bit < 6} {incr bit} {
        lassign [pin XDACI D$bit] x1 y1 x2 y2
        paint_box metal2 $left $y1 [expr {$x1 + 0.5}] $y2
        label_box D_I$bit metal2 $left $y1 [expr {$left + 1.0}] $y2
    }

    # IREF ROUTES
    # Both reference outputs rise into the gap over the reference and turn left, IREF_I
    # below IREF_Q. They drop in the side lane and run along the top of the channel on
    # Metal3 to the bottom of their DACs. IREF_I has the longer way, so IREF_Q takes a
    # meander in the gap.
    lassign [pin XDACQ D0] - - d_x2
    set iref_q_x1 [expr {$d_x2 + $gap + 6 * $line_pitch}]
    set iref_i_x1 [expr {$iref_q_x1 + 2 * $iref}]
    set i_level [expr {$ref_top + $gap + $iref / 2.0}]
    set q_level [expr {$i_level + $iref + $gap}]
    set channel_q [expr {$channel - $gap - $iref / 2.0}]
    set channel_i [expr {$channel_q - 2 * $iref}]

    set lengths {}
    foreach {port dac level channel_y vx1} [list IREF_I XDACI $i_level $channel_i $iref_i_x1 \
                                                IREF_Q XDACQ $q_level $channel_q $iref_q_x1] {
        lassign [pin XREF $port] px1 py1 px2 py2
        lassign [pin $dac IREF] dx1 dy1 dx2
        set vx2 [expr {$vx1 + $iref}]
        set half [expr {$iref / 2.0}]
        paint_box metal4 $px1 [expr {$py2 - 0.5}] $px2 [expr {$level + $half}]
        paint_box metal3 $vx1 [expr {$channel_y - $half}] $vx2 [expr {$level + $half}]
        cuts 3 $vx1 [expr {$level - $half}] $vx2 [expr {$level + $half}]
        paint_box metal3 $dx1 [expr {$channel_y - $half}] $vx2 [expr {$channel_y + $half}]
        paint_box metal3 $dx1 [expr {$channel_y - $half}] $dx2 [expr {$dy1 + 0.5}]
        dict set route $port [list $px1 $px2 $vx1 $vx2 $level]
        lappend lengths [expr {($level - $py2) + ($px1 + $px2) / 2.0 - ($vx1 + $vx2) / 2.0 \
                                   + ($level - $channel_y) + abs(($vx1 + $vx2) / 2.0 - ($dx1 + $dx2) / 2.0) \
                                   + ($dy1 - $channel_y)}]
    }
    lassign [dict get $route IREF_I] px1 px2 vx1 vx2 level
    paint_box metal4 $vx1 [expr {$level - $iref / 2.0}] $px2 [expr {$level + $iref / 2.0}]
    lassign [dict get $route IREF_Q] px1 px2 vx1 vx2 level
    set extra [expr {[lindex $lengths 0] - [lindex $lengths 1]}]
    set rise [expr {round($extra / $meander_legs * 200) / 200.0}]
    if {$rise + $iref + $gap > $bias_y - $level} {
        error "IREF_Q needs legs of $rise um, which do not fit under the bias"
    }
    meander $px1 $vx1 $level $iref $meander_legs $rise

    # IREF_B
    # A Metal2 line down the side lane, between the IREF drops and the reference column
    lassign [pin XREF IREF_B] x1 ref_y1 - ref_y2
    lassign [pin XBIAS IREF_B] - bias_y1 - bias_y2
    set x2 [expr {$column_x - 1.4}]
    set x1 [expr {$x2 - $iref}]
    paint_box metal2 $x1 $ref_y1 $x2 $bias_y2
    paint_box metal2 $x1 $ref_y1 [expr {$column_x + 0.5}] $ref_y2
    paint_box metal2 $x1 $bias_y1 [expr {$column_x + 0.4}] $bias_y2

    # BIAS
    # TopMetal2 from the bias cell's port down over the reference, left over the VSS plate
    # of XDACQ, up along its inner edge and across the lane to the right end of the
    # polyphase's BIAS rail, where it drops to Metal5. Over the plate it passes no tail
    # node of XDACQ, which would load the Q tails alone.
    lassign [pin XPOLY BIAS] x1 rail_y1 x2 rail_y2
    lassign [pin XPOLY QN] - - qn_x2
    set pad_x1 [expr {$qn_x2 + 1.76}]
    set pad_x2 [expr {$pad_x1 + 2.0}]
    set turn_x1 [expr {-$dac_right + 0.5}]
    set turn_x2 [expr {$turn_x1 + 2.0}]
    set low_y1 [expr {$channel + 6.0}]
    set low_y2 [expr {$low_y1 + 2.0}]
    lassign [pin XBIAS BIAS] bias_x1 bias_port_y1 bias_x2
    metals 5 7 $pad_x1 $rail_y1 $pad_x2 $rail_y2
    cuts 5 $pad_x1 $rail_y1 $pad_x2 $rail_y2
    cuts 6 $pad_x1 $rail_y1 $pad_x2 $rail_y2
    paint_box metal7 $pad_x1 $rail_y1 $turn_x2 $rail_y2
    paint_box metal7 $turn_x1 $low_y1 $turn_x2 $rail_y2
    paint_box metal7 $turn_x1 $low_y1 $bias_x2 $low_y2
    paint_box metal7 $bias_x1 $low_y1 $bias_x2 $bias_port_y1
    paint_box metal6 $bias_x1 [expr {$bias_port_y1 - 2.0}] $bias_x2 [expr {$bias_port_y1 + 0.5}]
    cuts 6 $bias_x1 [expr {$bias_port_y1 - 2.0}] $bias_x2 $bias_port_y1

    # VCC
    # The vga's rail runs out to its right side and up to a bus along the top edge, which
    # meets the bias cell's port on its top edge and comes down the right edge to the
    # reference's VCC plate.
    lassign [pin XVGA VCC] x1 rail_y1 x2 rail_y2
    set rail_end [expr {-$x1}]
    set riser_x1 [expr {$vga_x2 + $gap}]
    set riser_x2 [expr {$riser_x1 + $supply}]
    paint_box metal3 [expr {$rail_end - 0.5}] $rail_y1 [expr {$rail_end + 1.5}] $rail_y2
    paint_box metal3 [expr {$rail_end + 1.5}] $rail_y1 $riser_x2 [expr {$rail_y1 + $supply}]
    paint_box metal3 $riser_x1 $rail_y1 $riser_x2 $top
    if {$top - $supply > $bias_top} {
        error "the VCC bus along the top edge does not reach the bias cell"
    }
    paint_box metal3 $riser_x1 [expr {$top - $supply}] $right $top
    paint_box metal3 $riser_x1 [expr {$bias_top - 0.3}] $right $top
    paint_box metal3 [expr {$right - $supply}] [expr {$ref_top - 0.5}] $right $top
    paint_box metal3 [expr {$ref_right - 5.0}] [expr {$ref_top - 0.5}] $right [expr {$ref_top + 1.5}]
    label_box VCC metal3 $riser_x1 [expr {$top - 1.0}] $riser_x2 $top

    # VSS
    # A TopMetal2 bus along the bottom takes the DACs' TopMetal1 plates, which reach down
    # over the channel, and a tower under the reference's VSS rail. It ends in the VSS pin
    # on the right edge. Metal1 in each lane ties the DAC rings to the polyphase's ring and,
    # up a strap, to the vga's ring.
    set bus_y1 1.0
    set bus_y2 [expr {$bus_y1 + $ground_bus}]
    paint_box metal7 $dac_x $bus_y1 $right $bus_y2
    # Each plate reaches down in fingers, since TopMetal1 wider than 30 um in both directions
    # needs slits.
    set fingers 5
    set finger_gap 2.0
    set finger [expr {($dac_width - ($fingers - 1) * $finger_gap) / $fingers}]
    foreach x0 [list $dac_x [expr {-$dac_right}]] {
        for {set k 0} {$k < $fingers} {incr k} {
            set x1 [expr {$x0 + $k * ($finger + $finger_gap)}]
            set x2 [expr {$x1 + $finger}]
            paint_box metal6 $x1 $bus_y1 $x2 [expr {$channel + 0.5}]
            cuts 6 $x1 $bus_y1 $x2 $bus_y2
        }
    }
    # The reference's rail on Metal1 to Metal3 reaches down to a tower in the middle.
    metals 1 3 [expr {$column_x + 0.5}] $bus_y1 [expr {$ref_right - 0.5}] [expr {$channel + 0.5}]
    set middle [expr {($column_x + $ref_right) / 2.0}]
    tower 1 7 [expr {$middle - 8.0}] $bus_y1 [expr {$middle + 8.0}] [expr {$channel - 0.5}]
    label_box VSS metal7 [expr {$right - 2.0}] $bus_y1 $right $bus_y2

    lassign [pin XVGA VSS] - - ring_x2 ring_y2
    both metal1 [expr {$dac_right - 0.5}] [expr {$channel + 0.5}] [expr {$poly_x1 + 0.5}] [expr {$poly_top - 0.5}]
    both metal1 [expr {$ring_x2 - $strap}] [expr {$poly_top - 1.0}] $ring_x2 $ring_y2
    paint_box metal1 [expr {$dac_q_right - 0.5}] [expr {$channel + 0.5}] [expr {$column_x + 0.5}] [expr {$channel + 10.0}]
    paint_box metal1 [expr {$column_x + 0.5}] [expr {$ref_top - 0.5}] [expr {$ref_right - 0.5}] [expr {$bias_y + 0.4}]

    write_gds phase_shifter
}

finish phase_shifter
