# Shared by the layout scripts, which source it after setting here and out.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Magic's grid is 5 nm
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal levels low to high over one box, each via inset so that both metals enclose it.
# TopMetal1 must enclose TopVia1 by 0.32 um more than Magic's via5 area holds.
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        paint_box metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.32 : 0.05}]
        paint_box via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# DEVICES
# Make a device off to the side and return its width and height. Magic refuses a copy of
# a cell on top of another, so each device starts at its own place, on a row at park_y,
# until it is placed.
set parked 0
set park_y 0

proc generate {name kind args} {
    global parked park_y
    box [um [incr parked 100]] [um $park_y] [um $parked] [um $park_y]
    magic::gencell sg13g2::$kind $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Move a device so that its lower left corner lands on a point, since 'move to' does not
# place a generated cell by its box
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
}

proc terminal {name pin} {
    findlabel $name/$pin
    return [lrange [box values] 0 1]
}

proc label_box {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# KLAYOUT
# The kit's PyCell library writes and deletes fixed file names in the temp folder at every
# KLayout start, so two runs that share a temp folder collide. Each run gets a fresh empty
# folder of its own, made by mktemp in the caller's temp folder and removed after the run.
proc run_klayout {args} {
    set folder [exec mktemp -d --tmpdir klayout.XXXXXXXX]
    catch {exec env TMPDIR=$folder klayout {*}$args >@ stdout 2>@ stderr} message options
    file delete -force $folder
    return -options $options $message
}

# Write the top cell, and add to the GDS what Magic leaves out
proc write_gds {cell} {
    global here out
    select top cell
    gds write $out/${cell}_magic.gds
    run_klayout -zz -rd gds=$out/${cell}_magic.gds -rd out=$out/$cell.gds -r $here/gds_post.py
}

# Magic goes on after a failing script and exits with 0, so report and exit here.
proc finish {cell} {
    if {[catch build]} {
        puts stderr "$cell.tcl: $::errorInfo"
        exit 1
    }
    quit -noprompt
}

# NPN13G2 FROM THE KIT'S PCELL
# Each cell writes its device to a file of its own name, because make runs the layout
# scripts side by side. The terminal boxes come back in the global array npn.
proc npn_device {cell nx} {
    global here out npn
    run_klayout -zz -rd nx=$nx -rd out=$out/${cell}_npn.gds -r $here/npn13g2.py
    source $out/${cell}_npn.tcl
    gds readonly true
    gds read $out/${cell}_npn.gds
}

# VGA ROW
# Place of device index 0 to 7 in the vga's row, as the x of its origin and whether it is
# mirrored (the I half, 0 to 3). Neighbours share one ring, and the ring between devices 3
# and 4 sits on the centre line. vga.tcl places the devices by it, and the top cell finds
# the bases by it.
proc vga_row_place {index} {
    global npn
    lassign $npn(ring) - r_y1 - r_y2
    set pitch [expr {$r_y2 - $r_y1 - $npn(ring_width)}]
    set inner [expr {$npn(ring_width) / 2.0 - $r_y2}]
    set mirror [expr {$index < 4}]
    set x0 [expr {$mirror ? $inner - (3 - $index) * $pitch : -$inner + ($index - 4) * $pitch}]
    return [list $x0 $mirror]
}

# x of the middle of a device's base strip in the vga's row
proc vga_base_x {index} {
    global npn
    lassign [vga_row_place $index] x0 mirror
    lassign $npn(base) - b_y1 - b_y2
    set middle [expr {($b_y1 + $b_y2) / 2.0}]
    return [expr {$mirror ? $x0 + $middle : $x0 - $middle}]
}

# MULTI-FINGER MOS
# Source and drain strips of a device of nf fingers, left to right, as x positions
proc strips {name nf} {
    set first [lindex [terminal $name D0] 0]
    set pitch [expr {[lindex [terminal $name S1] 0] - $first}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$first + $k * $pitch}]
    }
    return $xs
}

# Lower and upper via parts of a finger, from the centre of its diffusion, with the share
# of the finger's height in the caller's global portion. The generator draws the vias of
# a finger over its width less 0.36 um, and 0.1 um in from each end when they cover only
# a part of it.
proc parts {centre finger} {
    global portion
    set height [expr {$finger - 0.36}]
    set part [expr {$height * $portion / 100.0}]
    set low [expr {$centre - $height / 2.0 + 0.1}]
    set high [expr {$centre + $height / 2.0 - 0.1}]
    return [list [expr {$low - 0.045}] [expr {$low + $part + 0.045}] [expr {$high - $part - 0.045}] [expr {$high + 0.045}]]
}
