#!/usr/bin/env tclsh

namespace eval vga_faults {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable npn_pins {collector base emitter substrate}
}

lappend auto_path [file join $vga_faults::root lib]
package require dilvec

# CASES
# One case a line: DEVICE scale PARAMETER FACTOR, or DEVICE exchange PIN PIN
# with pins counted from 1, and the word equivalent at the end of a case that
# leaves the circuit unchanged.
proc vga_faults::cases {path} {
    set name [dilvec::design::shown $path]
    set cases {}
    set number 0
    foreach line [split [dilvec::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        set words [regexp -all -inline {\S+} $line]
        set equivalent 0
        if {[lindex $words end] eq "equivalent"} {
            set equivalent 1
            set words [lrange $words 0 end-1]
        }
        lassign $words device operation first second
        if {[llength $words] != 4 || ![regexp {^X\w+$} $device]} {
            dilvec::fail "$name line $number: cannot read '$line'"
        }
        switch -- $operation {
            scale {
                if {![regexp {^[A-Za-z_]\w*$} $first] || ![dilvec::is_number $second] || $second <= 0} {
                    dilvec::fail "$name line $number: cannot read '$line'"
                }
            }
            exchange {
                if {![string is digit -strict $first] || ![string is digit -strict $second]
                        || $first < 1 || $second < 1 || $first == $second} {
                    dilvec::fail "$name line $number: cannot read '$line'"
                }
            }
            default {
                dilvec::fail "$name line $number: unknown change '$operation' in '$line'"
            }
        }
        lappend cases [dict create line $number device $device operation $operation \
            first $first second $second equivalent $equivalent]
    }
    if {[llength $cases] == 0} {
        dilvec::fail "$name: no case"
    }
    return $cases
}

# NETLIST
# The instance line of a device, split into its name, nets, model and parameters
proc vga_faults::Instance {text device} {
    set found {}
    set index 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            lappend found $index $words
        }
        incr index
    }
    if {[llength $found] == 0} {
        dilvec::fail "unknown device $device, it is not in the vga netlist"
    }
    if {[llength $found] > 2} {
        dilvec::fail "device $device is named twice in the vga netlist"
    }
    lassign $found index words
    set model_index 0
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] < 0} {
            set model_index $i
        }
    }
    if {$model_index < 2} {
        dilvec::fail "cannot read the instance line of $device"
    }
    return [dict create index $index name [lindex $words 0] \
        nets [lrange $words 1 $model_index-1] model [lindex $words $model_index] \
        parameters [lrange $words $model_index+1 end]]
}

proc vga_faults::Describe {case instance} {
    variable npn_pins
    dict with case {}
    if {$operation eq "scale"} {
        if {$second == 0.5} {
            return "$first halved"
        } elseif {$second == 2} {
            return "$first doubled"
        }
        return "$first times $second"
    }
    if {[string equal -nocase [dict get $instance model] npn13G2]} {
        return "[lindex $npn_pins $first-1] and [lindex $npn_pins $second-1] exchanged"
    }
    return "terminals $first and $second exchanged"
}

proc vga_faults::Number {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return [format %.6g $value]
}

# The netlist with one case applied
proc vga_faults::apply {text case} {
    dict with case {}
    set instance [Instance $text $device]
    set nets [dict get $instance nets]
    set parameters [dict get $instance parameters]

    if {$operation eq "scale"} {
        set index [lsearch -nocase -glob $parameters $first=*]
        if {$index < 0} {
            dilvec::fail "device $device has no parameter $first"
        }
        set value [lindex [split [lindex $parameters $index] =] 1]
        if {![dilvec::is_number $value]} {
            dilvec::fail "device $device has $first = $value, not a plain number"
        }
        lset parameters $index $first=[Number [expr {$value * $second}]]
    } else {
        if {$first > [llength $nets] || $second > [llength $nets]} {
            dilvec::fail "device $device has [llength $nets] terminals, no terminal [expr {max($first, $second)}]"
        }
        set held [lindex $nets $first-1]
        lset nets $first-1 [lindex $nets $second-1]
        lset nets $second-1 $held
    }

    set lines [split $text \n]
    lset lines [dict get $instance index] [join [list [dict get $instance name] {*}$nets [dict get $instance model] {*}$parameters]]
    return [list [join $lines \n] [Describe $case $instance]]
}

# The schematic has no wiring, so each collector node gets the design's wiring
# capacitance to VSS, as the tank sizing counts it.
proc vga_faults::wired {text farads} {
    set lines [split $text \n]
    set index [lsearch -regexp $lines {(?i)^\s*\.ends}]
    if {$index < 0} {
        dilvec::fail "the vga netlist has no .ends line"
    }
    set value [format %.6gf [expr {$farads * 1e15}]]
    return [join [linsert $lines $index "Cwiring_p LOADP VSS $value" "Cwiring_n LOADN VSS $value"] \n]
}

# ROWS
# The [[spec]] tables of cell vga in the sign-off configuration. Every line of
# a [[spec]] table must have the form key = value, and the values of a vga row
# must parse. A vga row needs a vga figure and a number limit, and a key that
# changes how signoff judges it (stretch, corners, at, samples) fails, because
# this script would judge it differently.
proc vga_faults::rows {path} {
    set name [dilvec::design::shown $path]
    set rows {}
    foreach entry [dict get [dilvec::kit::tables $path spec] tables] {
        set start [dict get $entry line]
        set keys [dict get $entry keys]
        if {![dict exists $keys cell]} continue
        lassign [dict get $keys cell] number text
        if {[dilvec::kit::TomlValue $name $number cell $text] ne "vga"} continue

        set values [dict create]
        dict for {key place} $keys {
            if {$key ni {name figure min max unit about cell}} {
                dilvec::fail "$name line [lindex $place 0]: a vga row with $key is not judged here"
            }
            dict set values $key [dilvec::kit::TomlValue $name [lindex $place 0] $key [lindex $place 1]]
        }
        foreach key {name figure} {
            if {![dict exists $values $key]} {
                dilvec::fail "$name line $start: vga \[\[spec\]\] table without $key"
            }
        }
        set row_name [dict get $values name]
        if {![regexp {^vga\.(\w+)$} [dict get $values figure] -> figure]} {
            dilvec::fail "$name line $start: row $row_name has figure [dict get $values figure], not one of the vga bench"
        }
        set row [dict create name $row_name figure $figure]
        foreach key {min max} {
            if {[dict exists $values $key]} {
                if {![dilvec::is_number [dict get $values $key]]} {
                    dilvec::fail "$name line $start: row $row_name has $key [dict get $values $key], not a number"
                }
                dict set row $key [dict get $values $key]
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            dilvec::fail "$name line $start: row $row_name has no limit"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        dilvec::fail "$name: no \[\[spec\]\] row of cell vga"
    }
    return $rows
}

# JUDGEMENT
# The names of the rows that the printed values fail. A value printed twice is
# judged each time. A missing or unreadable figure is an error, never a pass,
# and so is a negative value against a lone max, as signoff has it.
proc vga_faults::judge {rows values} {
    set failed {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {![dict exists $values $figure]} {
            dilvec::fail "figure $figure of row [dict get $row name] was not printed"
        }
        foreach value [dict get $values $figure] {
            if {![dilvec::is_number $value]} {
                dilvec::fail "figure $figure of row [dict get $row name] is $value, not a number"
            }
            set low [expr {[dict exists $row min] && $value < [dict get $row min]}]
            set high [expr {[dict exists $row max] && $value > [dict get $row max]}]
            set negative [expr {![dict exists $row min] && $value < 0}]
            if {$low || $high || $negative} {
                lappend failed [dict get $row name]
                break
            }
        }
    }
    return $failed
}

# Every name = value line of a log, each name with the list of its values
proc vga_faults::values {log} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict lappend values $name $value
    }
    return $values
}

# The kind of a case's outcome (caught, miss, equivalent or failed) and its
# words for the table. A run that failed or printed no readable figure is
# reported as failed, never as caught.
proc vga_faults::verdict {rows outcome equivalent} {
    lassign $outcome status values
    if {$status ne "ok"} {
        return [list failed "run failed: $values"]
    }
    if {[catch {judge $rows $values} failed options]} {
        if {[dict get $options -errorcode] ne "DILVEC"} {
            return -options $options $failed
        }
        return [list failed "run failed: $failed"]
    }
    if {[llength $failed] > 0} {
        return [list caught "caught by [join $failed {, }]"]
    }
    if {$equivalent} {
        return [list equivalent "passes (equivalent)"]
    }
    return [list miss "passes, a miss"]
}

# RUNS
proc vga_faults::deck {template netlist corner} {
    set include ".include ../netlist/vga.spice"
    if {[llength [regexp -all -inline -line "^[string map {. \\.} $include]\$" $template]] != 1} {
        dilvec::fail "the vga bench has no single line '$include'"
    }
    set text [string map [list \
        "cornerHBT.lib hbt_typ" "cornerHBT.lib hbt_[dict get $corner hbt]" \
        "cornerRES.lib res_typ" "cornerRES.lib res_[dict get $corner res]" \
        "cornerCAP.lib cap_typ" "cornerCAP.lib cap_[dict get $corner cap]" \
        $include ".include [file normalize $netlist]"] $template]
    if {![regsub -line {^\.param vdd=\S+$} $text ".param vdd=[dict get $corner vdd]\n.temp [dict get $corner temp]" text]} {
        dilvec::fail "the vga bench has no line .param vdd="
    }
    return $text
}

# One run of the bench on a netlist. It returns ok and the printed values, or
# failed and the reason.
proc vga_faults::simulate {folder template netlist_text corner} {
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder vga.spice]
    dilvec::write_text $netlist $netlist_text
    dilvec::write_text [file join $folder bench.sp] [deck $template $netlist $corner]
    if {[catch {dilvec::ngspice $folder bench "[file tail $folder]"} log options]} {
        if {[dict get $options -errorcode] ne "DILVEC"} {
            return -options $options $log
        }
        return [list failed $log]
    }
    return [list ok [values $log]]
}

proc vga_faults::Usage {} {
    dilvec::fail "usage: tclsh tests/vga_faults.tcl ?--deck PATH? ?--cases PATH? ?--out DIR?"
}

proc vga_faults::run {arguments} {
    variable root
    variable corner

    set paths [dict create \
        --deck [file join $root benches vga.sp] \
        --cases [file join $root tests cases vga_faults.txt] \
        --out [file join $root build vga_faults]]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![dict exists $paths $option] || [llength $arguments] == 0} {
            Usage
        }
        set arguments [lassign $arguments value]
        dict set paths $option $value
    }

    # INPUTS
    set design [dilvec::design::load [dilvec::design::default_path $root]]
    set sizing [dilvec::size::load $root]
    set limits [dilvec::kit::limits [file join $root signoff phase_shifter.limits.toml]]
    set entry [dilvec::kit::corner $limits $corner]
    set rows [rows [file join $root signoff phase_shifter.toml]]
    set cases [cases [dict get $paths --cases]]
    set template [dilvec::read_text [dict get $paths --deck]]
    set wiring [dilvec::size::wiring $design [dict get $sizing vga.nx]]
    set clean [wired [dilvec::read_text [file join $root netlist vga.spice]] $wiring]
    set out [dict get $paths --out]
    foreach case $cases {
        apply $clean $case
    }

    # Every case is judged against the clean netlist's own run, so that one
    # must pass every row.
    lassign [simulate [file join $out clean] $template $clean $entry] status values
    if {$status ne "ok"} {
        dilvec::fail "the clean netlist did not run: $values"
    }
    set failed [judge $rows $values]
    if {[llength $failed] > 0} {
        dilvec::fail "the clean netlist fails [join $failed {, }], so no case can be judged"
    }

    # CASES
    set table {}
    set caught 0
    set judged 0
    set broken 0
    set index 0
    foreach case $cases {
        incr index
        lassign [apply $clean $case] text fault
        set folder [file join $out [format case%02d $index]]
        set outcome [simulate $folder $template $text $entry]
        lassign [verdict $rows $outcome [dict get $case equivalent]] kind result
        switch -- $kind {
            failed {incr broken}
            caught {incr judged; incr caught}
            miss {incr judged}
        }
        lappend table [list [dict get $case device] $fault $result]
    }

    # TABLE
    set width [tcl::mathfunc::max {*}[lmap line $table {string length [lindex $line 1]}]]
    puts [format "| %-6s | %-*s | %s |" device $width fault "vga rows at $corner"]
    puts [format "| %s | %s | %s |" [string repeat - 6] [string repeat - $width] [string repeat - 20]]
    foreach line $table {
        lassign $line device fault result
        puts [format "| %-6s | %-*s | %s |" $device $width $fault $result]
    }
    puts ""
    puts "caught $caught of $judged non-equivalent cases that ran, $broken runs failed"
    if {$broken > 0} {
        dilvec::fail "$broken of [llength $cases] cases did not run, so they are not judged"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vga_faults::run $::argv} message options]} {
        if {[dict get $options -errorcode] eq "DILVEC"} {
            puts stderr "vga_faults: $message"
        } else {
            puts stderr "vga_faults: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    exit 0
}
