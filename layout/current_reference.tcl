set here [file dirname [file normalize [info script]]]
set out build/layout
source [file join $here common.tcl]

# WIRES
# Supply wires are drawn for 0.5 mA within the DC limits in the kit's tech LEF (Metal1
# 1 mA/um, Metal2 to Metal5 2 mA/um, 0.4 mA a via).
set ring 1.0         ;# substrate ring, Metal1 over psc, with the VSS rail on its bottom side
set ring_space 1.0   ;# from the substrate ring to the nearest device or well
set tie 0.6          ;# n-well tie ring, Metal1 over nsc
set tie_space 0.3    ;# from the n-well tie ring to the PMOS
set well_margin 0.5  ;# n-well beyond its tie ring
set well_space 0.8   ;# from the top npn ring to the n-well
set row_gap 0.6      ;# between neighbouring PMOS
set strap 0.6        ;# VB and C2 straps along the npn rows, Metal2
set line 0.8         ;# VB and C2 lines up the channels between npn columns, Metal4
set bus 1.0          ;# VB and C2 buses under the mirror, Metal3
set drop 1.0         ;# drain drops and IREF risers, Metal4
set tap 0.8          ;# E2 from the emitter frame to XR, Metal3
set riser 0.4        ;# start-up wiring, Metal2
set gap 0.6          ;# clearance between neighbouring wires
set res_space 1.5    ;# from the npn array to XR
set nmos_space 1.5   ;# around MK and MSN, so that their thick-oxide markers stay apart
set portion 40       ;# percent of a mirror finger's height that holds its source or drain vias

# Four sides of a ring of a width, inside a box
proc sides {x1 y1 x2 y2 width} {
    return [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
}

# A drain drop through the band under the mirror must keep clear of the channel lines,
# or else merge with a line of its own net.
proc clear {name x width lines net} {
    global line gap
    dict for {key line_x} $lines {
        set space [expr {abs($x - $line_x) - ($line + $width) / 2.0}]
        if {$space < $gap && ($space > 0 || ![string match $net* $key])} {
            error "the drain drop of $name ($x um) runs into the $key line"
        }
    }
}


proc build {} {
    global here out sizing npn ring ring_space tie tie_space well_margin well_space row_gap
    global strap line bus drop tap riser gap res_space nmos_space portion

    source build/sizing.tcl
    file mkdir $out
    file delete $out/current_reference_magic.gds $out/current_reference.gds

    if {$sizing(ref.ratio) != 8} {
        error "the npn array is drawn for a ratio of 8, not $sizing(ref.ratio)"
    }
    set fingers $sizing(ref.mirror.fingers)
    set finger [expr {$sizing(ref.mirror.w_um) / $fingers}]

    npn_device current_reference $sizing(ref.npn.nx)

    load current_reference
    box 0 0 0 0

    lassign $npn(collector) c_x1 c_y1 c_x2 c_y2
    lassign $npn(base) b_x1 b_y1 b_x2 b_y2
    lassign $npn(emitter) e_x1 e_y1 e_x2 e_y2
    lassign $npn(ring) r_x1 r_y1 r_x2 r_y2
    set shared $npn(ring_width)
    set emitter_y [expr {($e_y1 + $e_y2) / 2.0}]

    # DEVICES
    foreach name {MI M1 M2 MQ} {
        lassign [generate $name sg13_hv_pmos w $finger l $sizing(ref.mirror.l_um) nf $fingers guard 0 \
                     topc 0 botc 1 viasrc -$portion viadrn +$portion] mirror_w mirror_h
    }
    # MPU is generated once for its cell and placed turned further down.
    generate PULL sg13_hv_pmos w $sizing(ref.pull.w_um) l $sizing(ref.pull.l_um) nf 1 guard 0 topc 0 botc 1
    set pull_cell [instance list celldef]
    delete
    lassign [generate MK sg13_hv_nmos w $sizing(ref.kick.w_um) l $sizing(ref.kick.l_um) nf 1 guard 0 topc 0 botc 1] kick_w kick_h
    lassign [generate MSN sg13_hv_nmos w $sizing(ref.sense.w_um) l $sizing(ref.sense.l_um) nf 1 guard 0 topc 1 botc 0] sense_w sense_h
    lassign [generate XR rppd w $sizing(ref.r.w_um) l $sizing(ref.r.l_um) bar 0 guard 0] res_w res_h

    # MPU stands turned a quarter left at the end of the mirror row, drain down, source up
    # and gate on its right side.
    box 0 0 0 0
    getcell $pull_cell 270 child 0 0 parent [um 2000] 0
    identify MPU
    select cell MPU
    lassign [box values] x1 y1 x2 y2
    set pull_w [expr {$x2 - $x1}]
    set pull_h [expr {$y2 - $y1}]

    # NPN ARRAY
    # Q1 sits in the centre of a 3 by 3 array of shared rings, the eight Q2 devices around
    # it, and Q3 to the left of the middle row. Q2A to Q2H run round the array.
    set pitch_x [expr {$r_x2 - $r_x1 - $shared}]
    set pitch_y [expr {$r_y2 - $r_y1 - $shared}]
    set x0 [expr {$ring + $ring_space - $r_x1 + $pitch_x}]
    set y0 [expr {$ring + $ring_space - $r_y1}]
    set middle [expr {$x0 + $pitch_x}]
    set right [expr {$x0 + 2 * $pitch_x}]
    set top_row [expr {$y0 + 2 * $pitch_y}]

    # The straps clear the emitter's wide Metal2: C2 over the collector strip, VB under
    # the base strip.
    set collector_y1 $c_y2
    set collector_y2 [expr {$c_y2 + $strap}]
    set base_y1 [expr {$b_y1 - $strap}]
    set base_y2 $b_y1

    # Two Metal4 lines in each channel between columns, VB outside and C2 inside
    set channel [expr {$r_x2 - $shared / 2.0}]
    set offset [expr {($line + $gap) / 2.0}]
    dict set lines VB_L [expr {$middle - $channel - $offset}]
    dict set lines C2_L [expr {$middle - $channel + $offset}]
    dict set lines C2_R [expr {$middle + $channel - $offset}]
    dict set lines VB_R [expr {$middle + $channel + $offset}]

    set devices {
        Q2A 0 0  Q2B 1 0  Q2C 2 0
        Q2H 0 1  Q1 1 1   Q2D 2 1
        Q2G 0 2  Q2F 1 2  Q2E 2 2
        Q3 -1 1
    }
    foreach {name i j} $devices {
        set x [expr {$x0 + $i * $pitch_x}]
        set y [expr {$y0 + $j * $pitch_y}]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $npn(cell) child 0 0 parent [um $x] [um $y]
        identify $name

        # Magic warns that parent and child disagree on pSD where these contacts overlap
        # the read-only rings. Their GDS is copied as read, and the deck passes it.
        foreach {x1 y1 x2 y2} [sides [expr {$x + $r_x1}] [expr {$y + $r_y1}] [expr {$x + $r_x2}] [expr {$y + $r_y2}] $shared] {
            paint_box metal1 $x1 $y1 $x2 $y2
            paint_box psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        }

        # collector and base strips widened under their straps
        paint_box metal1 [expr {$x + $c_x1}] [expr {$y + $c_y1}] [expr {$x + $c_x2}] [expr {$y + $collector_y2}]
        paint_box metal1 [expr {$x + $b_x1}] [expr {$y + $base_y1}] [expr {$x + $b_x2}] [expr {$y + $b_y2}]
        paint_box via1 [expr {$x + $b_x1 + 0.1}] [expr {$y + $base_y1 + 0.05}] [expr {$x + $b_x2 - 0.1}] [expr {$y + $base_y2 - 0.05}]
        if {$name eq "Q1"} {
            # diode, collector to base on Metal1 round the right of the emitter
            set loop_x1 [expr {$x + $b_x2 + 0.35}]
            set loop_x2 [expr {$loop_x1 + 0.4}]
            paint_box metal1 $loop_x1 [expr {$y + $base_y1}] $loop_x2 [expr {$y + $collector_y2}]
            paint_box metal1 [expr {$x + $c_x2 - 0.1}] [expr {$y + $collector_y1}] $loop_x2 [expr {$y + $collector_y2}]
            paint_box metal1 [expr {$x + $b_x2 - 0.1}] [expr {$y + $base_y1}] $loop_x2 [expr {$y + $base_y2}]
        } else {
            paint_box via1 [expr {$x + $c_x1 + 0.1}] [expr {$y + $collector_y1 + 0.05}] [expr {$x + $c_x2 - 0.1}] [expr {$y + $collector_y2 - 0.05}]
        }
        if {$name in {Q1 Q3}} {
            # emitter to VSS on the ring at its left
            paint_box metal2 [expr {$x + $r_x1}] [expr {$y + $emitter_y - 0.4}] [expr {$x + $e_x1}] [expr {$y + $emitter_y + 0.4}]
            paint_box via1 [expr {$x + $r_x1 + 0.05}] [expr {$y + $emitter_y - 0.35}] [expr {$x + $r_x1 + $shared - 0.05}] [expr {$y + $emitter_y + 0.35}]
        } else {
            paint_box metal3 [expr {$x + $e_x1}] [expr {$y + $e_y1}] [expr {$x + $e_x2}] [expr {$y + $e_y2}]
            paint_box via2 [expr {$x + $e_x1 + 0.05}] [expr {$y + $e_y1 + 0.05}] [expr {$x + $e_x2 - 0.05}] [expr {$y + $e_y2 - 0.05}]
        }
    }

    # ROW STRAPS
    # VB runs under every row and on to Q3 in the middle row. C2 runs over the rows and
    # stops short of Q1 in the middle row, whose halves each reach a C2 line.
    foreach j {0 1 2} {
        set y [expr {$y0 + $j * $pitch_y}]
        set first [expr {$j == 1 ? $x0 - $pitch_x : $x0}]
        paint_box metal2 [expr {$first + $b_x1}] [expr {$y + $base_y1}] [expr {$right + $b_x2}] [expr {$y + $base_y2}]
        if {$j == 1} {
            paint_box metal2 [expr {$x0 + $c_x1}] [expr {$y + $collector_y1}] [expr {[dict get $lines C2_L] + $line / 2.0}] [expr {$y + $collector_y2}]
            paint_box metal2 [expr {[dict get $lines C2_R] - $line / 2.0}] [expr {$y + $collector_y1}] [expr {$right + $c_x2}] [expr {$y + $collector_y2}]
        } else {
            paint_box metal2 [expr {$x0 + $c_x1}] [expr {$y + $collector_y1}] [expr {$right + $c_x2}] [expr {$y + $collector_y2}]
        }
        dict for {name x} $lines {
            if {[string match VB* $name]} {
                stack 2 4 [expr {$x - $line / 2.0}] [expr {$y + $base_y1}] [expr {$x + $line / 2.0}] [expr {$y + $base_y2}]
            } else {
                stack 2 4 [expr {$x - $line / 2.0}] [expr {$y + $collector_y1}] [expr {$x + $line / 2.0}] [expr {$y + $collector_y2}]
            }
        }
    }

    # IREF_B leaves Q3's collector for the left edge.
    set y [expr {$y0 + $pitch_y}]
    paint_box metal2 0 [expr {$y + $collector_y1}] [expr {$x0 - $pitch_x + $c_x2}] [expr {$y + $collector_y2}]
    label_box IREF_B metal2 0 [expr {$y + $collector_y1}] $ring [expr {$y + $collector_y2}]

    # EMITTER FRAME
    # A Metal3 square through the eight Q2 emitters, so that each reaches E2 alike
    paint_box metal3 [expr {$x0 + $e_x1}] [expr {$y0 + $e_y1}] [expr {$right + $e_x2}] [expr {$y0 + $e_y2}]
    paint_box metal3 [expr {$x0 + $e_x1}] [expr {$top_row + $e_y1}] [expr {$right + $e_x2}] [expr {$top_row + $e_y2}]
    paint_box metal3 [expr {$x0 + $e_x1}] [expr {$y0 + $e_y1}] [expr {$x0 + $e_x2}] [expr {$top_row + $e_y2}]
    paint_box metal3 [expr {$right + $e_x1}] [expr {$y0 + $e_y1}] [expr {$right + $e_x2}] [expr {$top_row + $e_y2}]

    # LEVELS
    # From the top npn row up: the VB and C2 buses, the n-well with its tie ring and the
    # mirror row, and the top of the substrate ring
    set vb_y1 [expr {$top_row + $collector_y2 + $gap}]
    set vb_y2 [expr {$vb_y1 + $bus}]
    set c2_y1 [expr {$vb_y2 + $gap}]
    set c2_y2 [expr {$c2_y1 + $bus}]
    set well_y1 [expr {$top_row + $r_y2 + $well_space}]
    set tie_y1 [expr {$well_y1 + $well_margin}]
    set row_y1 [expr {$tie_y1 + $tie + $tie_space}]
    set row_y2 [expr {$row_y1 + max($mirror_h, $pull_h)}]
    set tie_y2 [expr {$row_y2 + $tie_space + $tie}]
    set well_y2 [expr {$tie_y2 + $well_margin}]
    set top [expr {$well_y2 + $ring_space + $ring}]

    set tie_x1 [expr {$ring + $ring_space + $well_margin}]
    set row_x1 [expr {$tie_x1 + $tie + $tie_space}]
    set pull_x1 [expr {$row_x1 + 4 * ($mirror_w + $row_gap)}]
    set tie_x2 [expr {$pull_x1 + $pull_w + $tie_space + $tie}]
    set width [expr {$tie_x2 + $well_margin + $ring_space + $ring}]

    # MIRROR ROW
    # MI and MQ stand at the ends, M1 and M2 between them, all in one n-well.
    set names {MI M1 M2 MQ}
    foreach name $names k {0 1 2 3} {
        place $name [expr {$row_x1 + $k * ($mirror_w + $row_gap)}] $row_y1
    }
    place MPU $pull_x1 $row_y1
    paint_box nwell [expr {$tie_x1 - $well_margin}] $well_y1 [expr {$tie_x2 + $well_margin}] $well_y2
    foreach {x1 y1 x2 y2} [sides $tie_x1 $tie_y1 $tie_x2 $tie_y2 $tie] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box nsd $x1 $y1 $x2 $y2
        paint_box nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # Each device has its drain vias in the lower part of its fingers and its source vias
    # in the upper part, each joined by a Metal2 plate under a Metal3 plate. The drain
    # plate keeps the wide-metal space to the gate contacts below it.
    lassign [terminal MI D0] - centre
    lassign [terminal MI G0] - gate_y
    lassign [parts $centre $finger] low_y1 low_y2 high_y1 high_y2
    set drain_y1 [expr {max($low_y1, $gate_y + 0.145 + 0.25)}]
    foreach name $names {
        set xs [strips $name $fingers]
        set x1 [expr {[lindex $xs 0] - 0.1}]
        set x2 [expr {[lindex $xs end] + 0.1}]
        stack 2 3 $x1 $drain_y1 $x2 $low_y2
        stack 2 3 $x1 $high_y1 $x2 $high_y2
        dict set plate $name [list $x1 $x2]

        # every gate contact drops on Metal3 to the C2 bus
        for {set g 0} {$g < $fingers} {incr g} {
            set gx [lindex [terminal $name G$g] 0]
            paint_box via2 [expr {$gx - 0.35}] [expr {$gate_y - 0.1}] [expr {$gx + 0.35}] [expr {$gate_y + 0.1}]
            paint_box metal3 [expr {$gx - 0.45}] $c2_y1 [expr {$gx + 0.45}] [expr {$gate_y + 0.145}]
            lappend gate_xs $gx
        }
    }
    # one Metal1 bar joins the gates of the four devices
    set gate_x1 [expr {[tcl::mathfunc::min {*}$gate_xs] - 0.94}]
    set gate_x2 [expr {[tcl::mathfunc::max {*}$gate_xs] + 0.94}]
    paint_box metal1 $gate_x1 [expr {$gate_y - 0.105}] $gate_x2 [expr {$gate_y + 0.105}]

    # VCC
    # A Metal3 plate over the source plates to the top edge, joined to the n-well tie
    set tie_top [expr {$tie_y2 - $tie}]
    paint_box metal3 0 $high_y1 $width $top
    stack 1 3 $tie_x1 $tie_top $tie_x2 $tie_y2
    label_box VCC metal3 [expr {$width / 2.0 - 1.0}] [expr {$top - $ring}] [expr {$width / 2.0 + 1.0}] $top

    # DRAINS
    # MI and MQ rise to the top edge alike, M1 drops to the VB bus and M2 to the C2 bus.
    foreach {name port} {MI IREF_I MQ IREF_Q} {
        lassign [dict get $plate $name] x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        paint_box metal4 [expr {$x - $drop / 2.0}] $drain_y1 [expr {$x + $drop / 2.0}] $top
        paint_box via3 [expr {$x - $drop / 2.0 + 0.05}] [expr {$drain_y1 + 0.05}] [expr {$x + $drop / 2.0 - 0.05}] [expr {$low_y2 - 0.05}]
        label_box $port metal4 [expr {$x - $drop / 2.0}] [expr {$top - $ring}] [expr {$x + $drop / 2.0}] $top
    }

    # M1's drain takes the right VB line on up where the line passes under it, or else a
    # drop of its own to the VB bus.
    lassign [dict get $plate M1] x1 x2
    set m1_x [dict get $lines VB_R]
    set m1_w $line
    if {$m1_x - $line / 2.0 < $x1 || $m1_x + $line / 2.0 > $x2} {
        set m1_x [expr {($x1 + $x2) / 2.0}]
        set m1_w $drop
        clear M1 $m1_x $drop $lines VB
    }
    lassign [dict get $plate M2] x1 x2
    set m2_x [expr {($x1 + $x2) / 2.0}]
    clear M2 $m2_x $drop $lines C2
    foreach {x drop_w bus_y1} [list $m1_x $m1_w $vb_y1 $m2_x $drop $c2_y1] {
        set x1 [expr {$x - $drop_w / 2.0}]
        set x2 [expr {$x + $drop_w / 2.0}]
        paint_box metal4 $x1 $bus_y1 $x2 $low_y2
        paint_box via3 [expr {$x1 + 0.05}] [expr {$drain_y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$low_y2 - 0.05}]
        paint_box via3 [expr {$x1 + 0.05}] [expr {$bus_y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$bus_y1 + $bus - 0.05}]
    }

    # LINES
    # VB lines end on the VB bus, and C2 lines pass over it to the C2 bus.
    dict for {name x} $lines {
        set x1 [expr {$x - $line / 2.0}]
        set x2 [expr {$x + $line / 2.0}]
        if {[string match VB* $name]} {
            paint_box metal4 $x1 [expr {$y0 + $base_y1}] $x2 $vb_y2
            set bus_y1 $vb_y1
        } else {
            paint_box metal4 $x1 [expr {$y0 + $collector_y1}] $x2 $c2_y2
            set bus_y1 $c2_y1
        }
        paint_box via3 [expr {$x1 + 0.05}] [expr {$bus_y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$bus_y1 + $bus - 0.05}]
    }

    # START-UP
    # MK and MSN stand under the VB bus at the right, with their bottoms level.
    set sense_x1 [expr {$width - $ring - $nmos_space - $sense_w}]
    set kick_x1 [expr {$sense_x1 - $nmos_space - $kick_w}]
    set nmos_y1 [expr {$vb_y1 - $gap - max($kick_h, $sense_h)}]
    place MK $kick_x1 $nmos_y1
    place MSN $sense_x1 $nmos_y1
    lassign [terminal MK D] kd_x kd_y
    lassign [terminal MK S] ks_x ks_y
    lassign [terminal MK G] kg_x kg_y
    lassign [terminal MSN D] sd_x sd_y
    lassign [terminal MSN S] ss_x ss_y
    lassign [terminal MSN G] sg_x sg_y
    lassign [terminal MPU D] pd_x pd_y
    lassign [terminal MPU S] ps_x ps_y
    lassign [terminal MPU G] pg_x pg_y

    # risers to the buses on Metal2
    foreach {x y bus_y1} [list $kd_x $kd_y $c2_y1 $ks_x $ks_y $vb_y1 $sg_x $sg_y $vb_y1] {
        paint_box metal2 [expr {$x - $riser / 2.0}] $y [expr {$x + $riser / 2.0}] [expr {$bus_y1 + $bus}]
        paint_box via2 [expr {$x - $riser / 2.0 + 0.05}] [expr {$bus_y1 + 0.05}] [expr {$x + $riser / 2.0 - 0.05}] [expr {$bus_y1 + $bus - 0.05}]
    }

    # X on a Metal3 line under MK and MSN, fed by a Metal4 drop from MPU's drain
    set x_net_y2 [expr {$nmos_y1 - $gap}]
    set x_net_y1 [expr {$x_net_y2 - $strap}]
    foreach {x y} [list $kg_x $kg_y $sd_x $sd_y] {
        paint_box metal2 [expr {$x - $riser / 2.0}] $x_net_y1 [expr {$x + $riser / 2.0}] $y
        stack 2 3 [expr {$x - $riser / 2.0}] $x_net_y1 [expr {$x + $riser / 2.0}] $x_net_y2
    }
    set pad_y1 [expr {$row_y1 - 0.7}]
    paint_box metal2 [expr {$pd_x - $riser / 2.0}] $pad_y1 [expr {$pd_x + $riser / 2.0}] $pd_y
    stack 2 4 [expr {$pd_x - 0.3}] $pad_y1 [expr {$pd_x + 0.3}] [expr {$pad_y1 + 0.6}]
    paint_box metal4 [expr {$pd_x - 0.3}] $x_net_y1 [expr {$pd_x + 0.3}] [expr {$pad_y1 + 0.6}]
    paint_box via3 [expr {$pd_x - 0.25}] [expr {$x_net_y1 + 0.05}] [expr {$pd_x + 0.25}] [expr {$x_net_y2 - 0.05}]
    set xs [list $kg_x $sd_x $pd_x]
    paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $x_net_y1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $x_net_y2

    # MPU's gate goes right to the substrate ring, its source up into the VCC plate.
    paint_box metal2 [expr {$pg_x - 0.1}] [expr {$pg_y - 0.3}] $width [expr {$pg_y + 0.3}]
    paint_box via1 [expr {$width - $ring + 0.1}] [expr {$pg_y - 0.25}] [expr {$width - 0.1}] [expr {$pg_y + 0.25}]
    if {$ps_y < $high_y1 + 0.2} {
        error "the source of MPU ($ps_y um) lies below the VCC plate ($high_y1 um)"
    }
    # The source pad alone is under the least Metal2 area, so it grows away from the gate.
    paint_box metal2 [expr {$ps_x - 0.22}] [expr {$ps_y - 0.1}] [expr {$ps_x + 0.22}] [expr {$ps_y + 0.4}]
    paint_box via2 [expr {$ps_x - 0.1}] [expr {$ps_y - 0.1}] [expr {$ps_x + 0.1}] [expr {$ps_y + 0.1}]

    # MSN's source goes right to the substrate ring.
    paint_box metal1 [expr {$ss_x - 0.15}] [expr {$ss_y - 0.3}] [expr {$width - $ring / 2.0}] [expr {$ss_y + 0.3}]

    # BUSES
    set c2_x1 [expr {min([dict get $lines C2_L] - $line / 2.0, $gate_x1)}]
    set c2_x2 [expr {max($kd_x + $riser / 2.0, [tcl::mathfunc::max {*}$gate_xs] + 0.45)}]
    if {$c2_x2 + $gap > $pd_x - 0.3} {
        error "the C2 bus runs into the drain drop of MPU"
    }
    paint_box metal3 [expr {[dict get $lines VB_L] - $line / 2.0}] $vb_y1 [expr {$sg_x + $riser / 2.0}] $vb_y2
    paint_box metal3 $c2_x1 $c2_y1 $c2_x2 $c2_y2

    # E2 AND XR
    # XR stands to the right of the array on the bottom of the ring. E2 leaves the frame
    # at Q2D, and XR's far end drops to the ring on Metal1.
    set res_x1 [expr {$right + $r_x2 + $res_space}]
    if {$res_x1 + $res_w + $nmos_space > $kick_x1} {
        error "XR ($res_w um wide) does not fit between the array and MK"
    }
    place XR $res_x1 [expr {$ring + $ring_space}]
    lassign [terminal XR R1] r1_x r1_y
    lassign [terminal XR R2] r2_x r2_y
    set half [expr {$sizing(ref.r.w_um) / 2.0}]
    stack 2 3 [expr {$r1_x - $half + 0.07}] [expr {$r1_y - 0.185}] [expr {$r1_x + $half - 0.07}] [expr {$r1_y + 0.185}]
    set tap_y [expr {$y0 + $pitch_y + $emitter_y}]
    paint_box metal3 [expr {$right + $e_x2 - 0.1}] [expr {$tap_y - $tap / 2.0}] [expr {$r1_x + $tap / 2.0}] [expr {$tap_y + $tap / 2.0}]
    paint_box metal3 [expr {$r1_x - $tap / 2.0}] [expr {min($r1_y, $tap_y)}] [expr {$r1_x + $tap / 2.0}] [expr {max($r1_y, $tap_y)}]
    paint_box metal1 [expr {$r2_x - $half + 0.02}] [expr {$ring / 2.0}] [expr {$r2_x + $half - 0.02}] $r2_y

    # SUBSTRATE RING AND VSS RAIL
    # The bottom row of the array joins the ring on Metal1, and the rail doubles the bottom
    # side on Metal2 and Metal3.
    foreach {x1 y1 x2 y2} [sides 0 0 $width $top $ring] {
        paint_box metal1 $x1 $y1 $x2 $y2
        paint_box psd $x1 $y1 $x2 $y2
        paint_box psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
    paint_box metal1 [expr {$x0 + $r_x1}] [expr {$ring / 2.0}] [expr {$right + $r_x2}] [expr {$y0 + $r_y1 + $shared}]
    stack 1 3 0 0 $width $ring
    label_box VSS metal3 [expr {$width / 2.0 - 1.0}] 0 [expr {$width / 2.0 + 1.0}] $ring

    write_gds current_reference
}

finish current_reference
