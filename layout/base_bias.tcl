set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]

# WIRES
# The cell draws about 0.4 mA, far below the DC limit of every wire here.
set ring 0.8         ;# substrate ring, Metal1 over psc
set ring_space 1.0   ;# from the ring to the nearest device or well
set device_gap 1.0   ;# between the devices of the multiplier
set mos_space 0.5    ;# between the diffusions of neighbouring PMOS
set well 0.62        ;# n-well beyond HV P+ and ties, as the generator draws it
set tie 0.6          ;# n-well tie strip over the row
set tie_space 0.5    ;# from the gates' ends to the tie strip
set gap 0.6          ;# clearance between neighbouring wires
set gate_line 0.6    ;# IREF_B over the gate contacts, Metal2
set drain 0.4        ;# output drains down to BIAS, Metal3
set bus 2.0          ;# BIAS bus, Metal3, tall enough for a stack to TopMetal1
set supply 1.0       ;# VCC band over the tie strip, Metal1 to Metal3
set riser 2.0        ;# VCC to the top edge, Metal3
set strap 0.6        ;# M, BM and VSS straps of the multiplier, Metal2
set feed 4.0         ;# BIAS from the bus to the top plate, TopMetal1
set output 2.0       ;# BIAS port, TopMetal1

# Generate a resistor lying along x
proc resistor {name w l} {
    generate $name rppd w $w l $l bar 0 guard 0
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Both ends of a resistor lying along x, left end first
proc ends {name} {
    return [lsort -real -index 0 [list [terminal $name R1] [terminal $name R2]]]
}

proc cell_box {name} {
    select cell $name
    return [box values]
}


proc build {} {
    global here out sizing npn parked park_y
    global ring ring_space device_gap mos_space well tie tie_space gap
    global gate_line drain bus supply riser strap feed output

    source build/sizing.tcl
    file mkdir $out
    file delete $out/base_bias_magic.gds $out/base_bias.gds

    npn_device base_bias $sizing(bias.npn.nx)

    load base_bias
    box 0 0 0 0

    # DEVICES
    # MD stands in the middle of the row, with the output units split on either side.
    set units $sizing(bias.feed_units)
    set fingers $sizing(bias.mirror.fingers)
    set finger [expr {$sizing(bias.mirror.w_um) / $fingers}]
    set row {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend row MO$i
    }
    set row [linsert $row [expr {$units / 2}] MD]
    foreach name $row {
        lassign [generate $name sg13_hv_pmos w $finger l $sizing(bias.mirror.l_um) nf $fingers \
                     guard 0 topc 0 botc 1 viasrc 0] mos_w mos_h
    }
    foreach {name key} {RB rb R1 r1 R2 r2} {
        dict set size $name [resistor $name $sizing(bias.$key.w_um) $sizing(bias.$key.l_um)]
    }
    lassign [generate CD cap_cmim w $sizing(bias.cap.w_um) l $sizing(bias.cap.l_um)] cap_w cap_h

    # QM waits beside the generated devices until it is placed.
    set origin_x [incr parked 100]
    box [um $origin_x] [um $park_y] [um $origin_x] [um $park_y]
    getcell $npn(cell) child 0 0 parent [um $origin_x] [um $park_y]
    identify QM
    lassign [cell_box QM] x1 y1 x2 y2
    set npn_dx [expr {$x1 - $origin_x}]
    set npn_dy [expr {$y1 - $park_y}]
    set npn_h [expr {$y2 - $y1}]

    # MULTIPLIER
    # R2 and R1 lie side by side along x with their left ends lined up under QM. RB lies
    # over QM, between the multiplier and the mirror, with its left end over the right
    # end of R1.
    set x0 [expr {$ring + $ring_space}]
    set y0 [expr {$ring + $ring_space}]
    place R2 $x0 $y0
    set y [expr {$y0 + [lindex [dict get $size R2] 1] + $device_gap}]
    place R1 $x0 $y
    set qm_y1 [expr {$y + [lindex [dict get $size R1] 1] + $device_gap}]
    place QM $x0 $qm_y1
    set npn_x [expr {$x0 - $npn_dx}]
    set npn_y [expr {$qm_y1 - $npn_dy}]
    foreach part {collector base emitter ring} {
        lassign $npn($part) x1 y1 x2 y2
        dict set terminal $part [list [expr {$npn_x + $x1}] [expr {$npn_y + $y1}] [expr {$npn_x + $x2}] [expr {$npn_y + $y2}]]
    }
    lassign [dict get $terminal collector] c_x1 c_y1 c_x2 c_y2
    lassign [dict get $terminal base] b_x1 b_y1 b_x2 b_y2
    lassign [dict get $terminal emitter] e_x1 e_y1 e_x2 e_y2
    lassign [dict get $terminal ring] r_x1 r_y1 r_x2 r_y2
    set npn_ring $npn(ring_width)

    lassign [ends R1] r1_low r1_high
    set reach [expr {[lindex [lindex [ends RB] 0] 0] - [lindex [cell_box RB] 0]}]
    place RB [expr {[lindex $r1_high 0] - $reach}] [expr {$qm_y1 + $npn_h + $device_gap}]
    lassign [ends RB] rb_low rb_high
    lassign [ends R2] r2_low r2_high
    lassign [cell_box RB] - - rb_x2 rb_y2
    lassign [cell_box R2] - - r2_x2

    # substrate ties on QM's ring
    # Magic warns that parent and child disagree on pSD where these ties overlap the
    # read-only QM. Its GDS is copied as read, and the deck passes it.
    set contact 0.07
    foreach {x1 y1 x2 y2} [list $r_x1 $r_y1 $r_x2 [expr {$r_y1 + $npn_ring}] \
                               $r_x1 [expr {$r_y2 - $npn_ring}] $r_x2 $r_y2 \
                               $r_x1 $r_y1 [expr {$r_x1 + $npn_ring}] $r_y2 \
                               [expr {$r_x2 - $npn_ring}] $r_y1 $r_x2 $r_y2] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psc [expr {$x1 + $contact}] [expr {$y1 + $contact}] [expr {$x2 - $contact}] [expr {$y2 - $contact}]
    }

    # emitter to the ring, and the ring to the substrate ring
    paint_box metal2 $r_x1 $e_y1 $e_x2 $e_y2
    paint_box via1 [expr {$r_x1 + 0.05}] [expr {$e_y1 + 0.05}] [expr {$r_x1 + $npn_ring - 0.05}] [expr {$e_y2 - 0.05}]
    paint_box metal1 0 $e_y1 [expr {$r_x1 + $npn_ring}] $e_y2

    # collector to RB and R1 (M)
    # The collector and base pads reach only 0.1 um into their strips, to keep the straps
    # clear of the wide emitter Metal2 between them.
    set m_y1 [expr {$c_y2 - 0.1}]
    set m_y2 [expr {$m_y1 + $strap}]
    paint_box metal1 $c_x1 $c_y1 $c_x2 $m_y2
    paint_box via1 [expr {$c_x1 + 0.05}] [expr {$m_y1 + 0.05}] [expr {$c_x2 - 0.05}] [expr {$m_y2 - 0.05}]
    set m_x [lindex $rb_low 0]
    paint_box metal2 $c_x1 $m_y1 [expr {$m_x + $strap / 2.0}] $m_y2
    paint_box metal2 [expr {$m_x - $strap / 2.0}] [expr {[lindex $r1_high 1] - $strap / 2.0}] [expr {$m_x + $strap / 2.0}] [expr {[lindex $rb_low 1] + $strap / 2.0}]

    # base to R1 and R2 (BM)
    set bm_y2 [expr {$b_y1 + 0.1}]
    set bm_y1 [expr {$bm_y2 - $strap}]
    paint_box metal1 $b_x1 $bm_y1 $b_x2 $b_y2
    paint_box via1 [expr {$b_x1 + 0.05}] [expr {$bm_y1 + 0.05}] [expr {$b_x2 - 0.05}] [expr {$bm_y2 - 0.05}]
    set b_x [expr {($b_x1 + $b_x2) / 2.0}]
    set jog_y2 [expr {$qm_y1 - ($device_gap - $strap) / 2.0}]
    set jog_y1 [expr {$jog_y2 - $strap}]
    paint_box metal2 [expr {$b_x - $strap / 2.0}] $jog_y1 [expr {$b_x + $strap / 2.0}] $bm_y2
    set spine_x [lindex $r1_low 0]
    paint_box metal2 [expr {$spine_x - $strap / 2.0}] $jog_y1 [expr {$b_x + $strap / 2.0}] $jog_y2
    paint_box metal2 [expr {$spine_x - $strap / 2.0}] [expr {[lindex $r2_low 1] - $strap / 2.0}] [expr {$spine_x + $strap / 2.0}] $jog_y2

    # R2 to the substrate ring (VSS)
    lassign $r2_high x y
    paint_box metal2 [expr {$x - $strap / 2.0}] 0 [expr {$x + $strap / 2.0}] [expr {$y + $strap / 2.0}]
    paint_box via1 [expr {$x - $strap / 2.0 + 0.05}] 0.05 [expr {$x + $strap / 2.0 - 0.05}] [expr {$ring - 0.05}]

    set block_x2 [expr {max($rb_x2, $r2_x2)}]

    # MIRROR ROW
    # The devices stand close enough for their n-wells and thick-oxide markers to merge,
    # and a tie strip above the row holds the one well at VCC.
    set pitch [expr {$mos_w - 2 * $well + $mos_space}]
    set row_w [expr {$mos_w + $units * $pitch}]
    set width [expr {max($x0 + $row_w, $block_x2 + $device_gap + $cap_w) + $ring_space + $ring}]

    # levels above the multiplier and the capacitor
    set cap_x1 [expr {$width - $ring - $ring_space - $cap_w}]
    set cap_y1 $y0
    set cap_y2 [expr {$cap_y1 + $cap_h}]
    set bus_y1 [expr {max($rb_y2, $cap_y2) + $gap}]
    set bus_y2 [expr {$bus_y1 + $bus}]
    set row_y1 [expr {$bus_y2 + $gap}]

    set index 0
    foreach name $row {
        place $name [expr {$x0 + $index * $pitch}] $row_y1
        incr index
    }

    # strips of each device, from its labels
    lassign [terminal MD D0] - centre
    set strip_pitch [expr {[lindex [terminal MD S1] 0] - [lindex [terminal MD D0] 0]}]
    set diff_y1 [expr {$centre - $finger / 2.0}]
    set diff_y2 [expr {$centre + $finger / 2.0}]
    set row_x1 [expr {$x0 + $well}]
    set row_x2 [expr {$x0 + $row_w - $well}]

    # The tie keeps 0.5 um from the gates' ends, since the pSD that encloses each gate by
    # 0.4 um stops short of any n+ tap.
    set tie_y1 [expr {$diff_y2 + $tie_space}]
    set tie_y2 [expr {$tie_y1 + $tie}]
    set well_y2 [expr {$tie_y2 + $well}]
    set top [expr {$well_y2 + $ring_space + $ring}]
    paint_box nwell $x0 $row_y1 [expr {$x0 + $row_w}] $well_y2
    paint_box hvnsd $row_x1 $tie_y1 $row_x2 $tie_y2
    paint_box hvnsc [expr {$row_x1 + 0.12}] [expr {$tie_y1 + 0.12}] [expr {$row_x2 - 0.12}] [expr {$tie_y2 - 0.12}]

    # GATES AND THE DIODE (IREF_B)
    # The gate line stays 0.2 um under the drain strips, which start 0.03 um inside the
    # diffusion. MD's drains drop into it over a bar as wide as the device.
    set gate_y2 [expr {$diff_y1 - 0.2}]
    set gate_y1 [expr {$gate_y2 - $gate_line}]
    paint_box metal2 0 $gate_y1 $row_x2 $gate_y2
    label_box IREF_B metal2 0 $gate_y1 $ring $gate_y2
    set md_x [lindex [terminal MD D0] 0]
    paint_box metal2 [expr {$md_x - 0.1}] $gate_y1 [expr {$md_x + $fingers * $strip_pitch + 0.1}] [expr {$diff_y1 + 0.1}]

    # SOURCES AND WELL (VCC)
    # The sources rise on Metal1 to the tie, which a band widens above.
    set drains {}
    foreach name $row {
        set first [lindex [terminal $name D0] 0]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$first + $k * $strip_pitch}]
            if {$k % 2} {
                paint_box metal1 [expr {$x - 0.13}] [expr {$diff_y2 - 0.5}] [expr {$x + 0.13}] [expr {$tie_y1 + 0.1}]
            } elseif {$name ne "MD"} {
                lappend drains $x
            }
        }
    }
    stack 1 3 $row_x1 $tie_y1 $row_x2 [expr {$tie_y1 + $supply}]
    lassign [cell_box MD] x1 - x2
    set middle [expr {($x1 + $x2) / 2.0}]
    paint_box metal3 [expr {$middle - $riser / 2.0}] $tie_y1 [expr {$middle + $riser / 2.0}] $top
    label_box VCC metal3 [expr {$middle - $riser / 2.0}] [expr {$top - $ring}] [expr {$middle + $riser / 2.0}] $top

    # OUTPUT DRAINS AND BUS (BIAS)
    foreach x $drains {
        stack 2 3 [expr {$x - $drain / 2.0}] [expr {$diff_y1 + 0.3}] [expr {$x + $drain / 2.0}] [expr {$diff_y2 - 0.3}]
        paint_box metal3 [expr {$x - $drain / 2.0}] $bus_y1 [expr {$x + $drain / 2.0}] [expr {$diff_y1 + 0.3}]
    }
    lassign $rb_high x y
    stack 2 3 [expr {$x - $strap / 2.0}] [expr {$y - $strap / 2.0}] [expr {$x + $strap / 2.0}] [expr {$y + $strap / 2.0}]
    paint_box metal3 [expr {$x - $strap / 2.0}] [expr {$y - $strap / 2.0}] [expr {$x + $strap / 2.0}] $bus_y2
    set feed_x1 [expr {$cap_x1 + ($cap_w - $feed) / 2.0}]
    set feed_x2 [expr {$feed_x1 + $feed}]
    paint_box metal3 [expr {min([lindex $drains 0], $x) - $drain / 2.0}] $bus_y1 [expr {max([lindex $drains end] + $drain / 2.0, $feed_x2)}] $bus_y2

    # DECOUPLING CAPACITOR
    # BIAS drops from the bus onto the top plate, and the port leaves the plate at the
    # bottom edge. The bottom plate joins the ring on the right side along its height.
    place CD $cap_x1 $cap_y1
    stack 3 6 $feed_x1 $bus_y1 $feed_x2 $bus_y2
    set plate [expr {$cap_y1 + $cap_h / 2.0}]
    paint_box metal6 $feed_x1 $plate $feed_x2 $bus_y2
    set port_x [expr {$cap_x1 + $cap_w / 2.0}]
    paint_box metal6 [expr {$port_x - $output / 2.0}] 0 [expr {$port_x + $output / 2.0}] $plate
    label_box BIAS metal6 [expr {$port_x - $output / 2.0}] 0 [expr {$port_x + $output / 2.0}] $ring
    paint_box metal5 [expr {$cap_x1 + $cap_w}] $cap_y1 $width $cap_y2
    stack 1 5 [expr {$width - $ring}] $cap_y1 $width $cap_y2

    # SUBSTRATE RING (VSS)
    set contact 0.12
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring 0 [expr {$top - $ring}] $width $top \
                               0 0 $ring $top [expr {$width - $ring}] 0 $width $top] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psd $x1 $y1 $x2 $y2
        paint_box psc [expr {$x1 + $contact}] [expr {$y1 + $contact}] [expr {$x2 - $contact}] [expr {$y2 - $contact}]
    }
    label_box VSS metal1 0 0 $ring $ring

    write_gds base_bias
}

finish base_bias
