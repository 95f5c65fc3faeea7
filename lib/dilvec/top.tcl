namespace eval dilvec::top {
    # instances of the top cell, each with its cell and the net on every port
    variable instances {
        XPOLY polyphase {RFP RFP RFN RFN BIAS BIAS IP IP IN IN QP QP QN QN VSS VSS}
        XVGA vga {IP IP IN IN QP QP QN QN TAIL_IS TAIL_IS TAIL_IX TAIL_IX TAIL_QS TAIL_QS
            TAIL_QX TAIL_QX LOADP LOADP LOADN LOADN OUTP OUTP OUTN OUTN VCC VCC VSS VSS}
        XDACI tail_dac {IREF IREF_I D0 D_I0 D1 D_I1 D2 D_I2 D3 D_I3 D4 D_I4 D5 D_I5 S S_I
            TAILS TAIL_IS TAILX TAIL_IX VDDL VDDL VSS VSS}
        XDACQ tail_dac {IREF IREF_Q D0 D_Q0 D1 D_Q1 D2 D_Q2 D3 D_Q3 D4 D_Q4 D5 D_Q5 S S_Q
            TAILS TAIL_QS TAILX TAIL_QX VDDL VDDL VSS VSS}
        XREF current_reference {IREF_I IREF_I IREF_Q IREF_Q IREF_B IREF_B VCC VCC VSS VSS}
        XBIAS base_bias {IREF_B IREF_B BIAS BIAS VCC VCC VSS VSS}
    }

    # ports of the top cell in order, with their xschem pin kinds
    variable ports {
        RFP ipin RFN ipin OUTP opin OUTN opin LOADP iopin LOADN iopin
        D_I0 ipin D_I1 ipin D_I2 ipin D_I3 ipin D_I4 ipin D_I5 ipin S_I ipin
        D_Q0 ipin D_Q1 ipin D_Q2 ipin D_Q3 ipin D_Q4 ipin D_Q5 ipin S_Q ipin
        VCC iopin VDDL iopin VSS iopin
    }
}

# The net table of the top cell as the plan gives it, written apart from the
# instance list above so that each checks the other. A port of the top cell
# is the endpoint "port".
proc dilvec::top::plan {} {
    set table {
        RFP {port XPOLY.RFP}
        RFN {port XPOLY.RFN}
        BIAS {XBIAS.BIAS XPOLY.BIAS}
        IP {XPOLY.IP XVGA.IP}
        IN {XPOLY.IN XVGA.IN}
        QP {XPOLY.QP XVGA.QP}
        QN {XPOLY.QN XVGA.QN}
        IREF_I {XREF.IREF_I XDACI.IREF}
        IREF_Q {XREF.IREF_Q XDACQ.IREF}
        S_I {port XDACI.S}
        S_Q {port XDACQ.S}
        TAIL_IS {XDACI.TAILS XVGA.TAIL_IS}
        TAIL_IX {XDACI.TAILX XVGA.TAIL_IX}
        TAIL_QS {XDACQ.TAILS XVGA.TAIL_QS}
        TAIL_QX {XDACQ.TAILX XVGA.TAIL_QX}
        LOADP {XVGA.LOADP port}
        LOADN {XVGA.LOADN port}
        OUTP {XVGA.OUTP port}
        OUTN {XVGA.OUTN port}
        IREF_B {XREF.IREF_B XBIAS.IREF_B}
        VCC {port XVGA.VCC XREF.VCC XBIAS.VCC}
        VDDL {port XDACI.VDDL XDACQ.VDDL}
        VSS {port XPOLY.VSS XVGA.VSS XDACI.VSS XDACQ.VSS XREF.VSS XBIAS.VSS}
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set table D_I$bit [list port XDACI.D$bit]
        dict set table D_Q$bit [list port XDACQ.D$bit]
    }
    return $table
}

# SYMBOLS
# One symbol per cell, its pins in the order of the cell's ports, read from
# the pins of the cell's own schematic.

proc dilvec::top::cell_pins {schematic} {
    set pins {}
    foreach line [split $schematic \n] {
        if {[regexp {^C \{devices/(ipin|opin|iopin)\.sym\} .* \{(.*)\}$} $line -> kind attributes]} {
            if {![regexp {(?:^| )lab=(\S+)} $attributes -> net]
                || ![regexp {(?:^| )sim_pinnumber=(\d+)} $attributes -> number]} {
                dilvec::fail "a pin of the schematic lacks its lab or sim_pinnumber: $line"
            }
            lappend pins [list $number $net $kind]
        }
    }
    if {[llength $pins] == 0} {
        dilvec::fail "the schematic has no pins"
    }
    set ordered [lsort -integer -index 0 $pins]
    set expected 1
    foreach pin $ordered {
        if {[lindex $pin 0] != $expected} {
            dilvec::fail "the pins of the schematic are not numbered 1 to [llength $pins]"
        }
        incr expected
    }
    return [lmap pin $ordered {lrange $pin 1 2}]
}

# Inputs on the left, outputs and the rest on the right, 20 apart
proc dilvec::top::symbol {pins} {
    variable ::dilvec::xschem::version
    variable ::dilvec::xschem::generator
    set left [lmap pin $pins {expr {[lindex $pin 1] eq "ipin" ? [lindex $pin 0] : [continue]}}]
    set right [lmap pin $pins {expr {[lindex $pin 1] ne "ipin" ? [lindex $pin 0] : [continue]}}]
    set rows [expr {max([llength $left], [llength $right])}]
    set bottom [expr {20 * $rows}]

    set lines [list "v {$version}" \
        "G {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\ngenerator=\"$generator\"\n}" \
        "V {}" "S {}" "E {}"]
    lappend lines "L 4 -80 0 80 0 {}" "L 4 -80 $bottom 80 $bottom {}" \
        "L 4 -80 0 -80 $bottom {}" "L 4 80 0 80 $bottom {}"
    foreach {side x} {left -100 right 100} {
        set y 10
        foreach net [set $side] {
            set number [expr {[lsearch -index 0 $pins $net] + 1}]
            set kind [lindex $pins [expr {$number - 1}] 1]
            set dir [dict get {ipin in opin out iopin inout} $kind]
            lappend lines "L 4 $x $y [expr {$x < 0 ? -80 : 80}] $y {}"
            lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$net dir=$dir sim_pinnumber=$number}"
            lappend lines "T {$net} [expr {$x < 0 ? -75 : 75}] [expr {$y - 6}] 0 [expr {$x < 0 ? 0 : 1}] 0.2 0.2 {}"
            incr y 20
        }
    }
    lappend lines "T {@symname} -70 [expr {$bottom + 5}] 0 0 0.3 0.3 {}" "T {@name} -70 -25 0 0 0.3 0.3 {}"
    return [join $lines \n]\n
}

# The place of each pin on a symbol at the origin, as symbol writes it
proc dilvec::top::pin_places {pins} {
    set places {}
    foreach {side x} {left -100 right 100} {
        set y 10
        foreach pin $pins {
            if {([lindex $pin 1] eq "ipin") == ($side eq "left")} {
                dict set places [lindex $pin 0] [list $x $y]
                incr y 20
            }
        }
    }
    return $places
}

# SCHEMATIC

# cells maps each cell to its pins; the symbols lie beside the schematic
proc dilvec::top::schematic {cells} {
    variable instances
    variable ports
    variable ::dilvec::xschem::generator
    dilvec::xschem::begin
    dilvec::xschem::text -640 -560 $generator

    set number 0
    foreach {net kind} $ports {
        incr number
        dilvec::xschem::pin $kind -640 [expr {-440 + 40 * $number}] $net $number
    }

    set x -200
    foreach {name cell connections} $instances {
        if {![dict exists $cells $cell]} {
            dilvec::fail "the top cell needs the schematic of $cell"
        }
        set pins [dict get $cells $cell]
        set names [lmap pin $pins {lindex $pin 0}]
        foreach port [dict keys $connections] {
            if {$port ni $names} {
                dilvec::fail "$name connects $port, which $cell does not have"
            }
        }
        dilvec::xschem::symbol $cell.sym $x 0 0 0 [list name $name]
        dict for {port place} [pin_places $pins] {
            if {![dict exists $connections $port]} {
                dilvec::fail "$name leaves the port $port of $cell unconnected"
            }
            lassign $place px py
            dilvec::xschem::stub [expr {$x + $px}] $py [expr {$px < 0 ? "left" : "right"}] \
                [dict get $connections $port]
        }
        incr x 400
    }
    return [dilvec::xschem::finish]
}

# NETLIST
# xschem writes the subcircuit of every cell below that of the top. Those are
# dropped, so that each cell is defined once, in its own netlist.
proc dilvec::top::trim {text cells} {
    set kept {}
    set state top
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$state eq "top"} {
            lappend kept $line
            if {$word eq ".ends"} {
                set state below
            }
        } elseif {$word eq ".subckt" && [lindex $fields 1] ni $cells} {
            dilvec::fail "xschem's netlist of the top cell holds .subckt [lindex $fields 1], which is not a cell"
        }
    }
    return [join $kept \n]\n
}

# Reads the top subcircuit: its ports and each instance with its nets and cell
proc dilvec::top::read {text} {
    set ports {}
    set devices {}
    set state before
    foreach statement [dilvec::kit::statements $text] {
        set fields [regexp -all -inline {\S+} $statement]
        set word [string tolower [lindex $fields 0]]
        if {$state eq "before" && $word eq ".subckt" && [llength $fields] >= 3} {
            set name [lindex $fields 1]
            set ports [lrange $fields 2 end]
            set state inside
            continue
        }
        if {$state eq "inside" && $word eq ".ends"} {
            set state after
            continue
        }
        if {$state eq "inside" && [string index $word 0] eq "x" && [llength $fields] >= 3} {
            set instance [lindex $fields 0]
            if {[dict exists $devices $instance]} {
                dilvec::fail "the top netlist holds a second instance $instance"
            }
            dict set devices $instance [list [lindex $fields end] [lrange $fields 1 end-1]]
            continue
        }
        if {$state ne "after"} {
            dilvec::fail "the top netlist holds '$statement', which is not an instance of a cell"
        }
    }
    if {$state ne "after"} {
        dilvec::fail "the top netlist holds no complete .subckt"
    }
    return [dict create name $name ports $ports instances $devices]
}

# Holds a netlist of the top cell to the plan's net table. cells maps each
# cell to its port list in order.
proc dilvec::top::check {circuit cells} {
    set table [plan]
    variable ports
    set expected_ports [dict keys $ports]
    if {[dict get $circuit ports] ne $expected_ports} {
        dilvec::fail "the top cell's ports are '[dict get $circuit ports]', not '$expected_ports'"
    }

    set found {}
    foreach port $expected_ports {
        dict lappend found $port port
    }
    set expected_instances {}
    dict for {net endpoints} $table {
        foreach endpoint $endpoints {
            if {$endpoint ne "port"} {
                dict set expected_instances [lindex [split $endpoint .] 0] 1
            }
        }
    }
    foreach instance [dict keys $expected_instances] {
        if {![dict exists $circuit instances $instance]} {
            dilvec::fail "the top cell has no instance $instance"
        }
    }
    dict for {instance entry} [dict get $circuit instances] {
        lassign $entry cell nets
        if {![dict exists $expected_instances $instance]} {
            dilvec::fail "the top cell holds $instance, which the plan does not name"
        }
        if {![dict exists $cells $cell]} {
            dilvec::fail "$instance is a $cell, which is not a cell of the project"
        }
        set cell_ports [dict get $cells $cell]
        if {[llength $nets] != [llength $cell_ports]} {
            dilvec::fail "$instance has [llength $nets] nets, and $cell has [llength $cell_ports] ports"
        }
        foreach port $cell_ports net $nets {
            dict lappend found $net $instance.$port
        }
    }

    dict for {net endpoints} $table {
        if {![dict exists $found $net]} {
            dilvec::fail "the net $net of the plan is missing"
        }
        set have [lsort [dict get $found $net]]
        set want [lsort $endpoints]
        if {$have ne $want} {
            dilvec::fail "the net $net joins '$have', and the plan joins '$want'"
        }
    }
    dict for {net endpoints} $found {
        if {![dict exists $table $net]} {
            dilvec::fail "the net $net joins '[lsort $endpoints]', and the plan has no such net"
        }
    }
    return 1
}
