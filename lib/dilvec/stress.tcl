namespace eval dilvec::stress {
    # Codes 0, 32 and 63 of each DAC in both signs, as code and crossed, in
    # the order that each DAC takes them in the sweep. The node voltages move
    # monotonically with the tail currents, so these points bound every state
    # of any trim table. The walk starts at full scale, which the solver finds
    # from nothing at every corner, and a sign changes only where the tails
    # carry current, because a switch between two tails that both float lost
    # the solver at slow_hot.
    variable walk {{63 0} {0 0} {32 0} {32 1} {0 1} {63 1}}

    # The hand value of VCE is taken with the I DAC at full scale, straight,
    # and the Q DAC at code 0
    variable hand_point i63s_q00s

    variable values_file stress_values.txt
    variable table_file stress.txt
    variable chunk 50          ;# vectors in one print line
    variable steps 4           ;# sweep steps from one point to the next, a power of 2

    # The tail of the unselected pair floats, and KLU lost the sweep there
    # until every node had 1 Gohm to ground. The shunt moves that tail by
    # about 60 mV and every driven node by microvolts. Where a step of the
    # sweep fails, ngspice solves that point from nothing, and the first
    # Newton run of that never converged here, so it is skipped.
    variable solver {"option klu" "option rshunt=1e9" "option noopiter"}

    variable lv_models {sg13_lv_nmos sg13_lv_pmos}
    variable hbt_model npn13g2
    variable other_models {sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh cap_cmim cap_rfcmim}
    variable terminals {
        lv {drain gate source body}
        hbt {collector base emitter substrate}
    }
}

# POINTS
proc dilvec::stress::Tag {i_code i_crossed q_code q_crossed} {
    return [format i%02d%s_q%02d%s $i_code [expr {$i_crossed ? "x" : "s"}] $q_code [expr {$q_crossed ? "x" : "s"}]]
}

# Every combination of the codes in both signs on each DAC, as tag, I code,
# I sign, Q code and Q sign, in the order of the sweep. I takes each step of
# its walk while Q walks its whole way, forth and back in turn, so that one
# step changes one DAC.
proc dilvec::stress::points {} {
    variable walk
    set points {}
    set q_walk $walk
    foreach i_state $walk {
        foreach q_state $q_walk {
            lassign $i_state i_code i_crossed
            lassign $q_state q_code q_crossed
            lappend points [list [Tag $i_code $i_crossed $q_code $q_crossed] $i_code $i_crossed $q_code $q_crossed]
        }
        set q_walk [lreverse $q_walk]
    }
    return $points
}

proc dilvec::stress::described {tag} {
    if {![regexp {^i(\d\d)([sx])_q(\d\d)([sx])$} $tag -> i_code i_sign q_code q_sign]} {
        return $tag
    }
    set sign {s straight x crossed}
    return "I code [scan $i_code %d] [dict get $sign $i_sign], Q code [scan $q_code %d] [dict get $sign $q_sign]"
}

# NETLIST
# The top cell's sg13_lv and npn13G2 devices, each with its name and the
# ngspice nodes of its four terminals as the bench wires the cell. A flat
# extraction is read as it is. In a schematic netlist every instance of a
# subcircuit of the file is entered, and its devices are named by their
# path (XDACI.XMQS). A port of the top cell is the bench's net of the same
# name in lower case, VSS is ground, and any other net of the cell is
# xdut.NET or xdut.PATH.NET as ngspice names it.
proc dilvec::stress::devices {text path top} {
    variable lv_models
    variable hbt_model
    variable other_models
    set shown [dilvec::design::shown $path]

    # Subcircuits of the file
    set subcircuits [dict create]
    set globals {}
    set inside ""
    foreach statement [dilvec::kit::statements $text] {
        regsub {\s\$(\s.*)?$} $statement "" statement
        set statement [regsub -all {\s*=\s*} $statement =]
        set fields [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $statement] params:]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                dilvec::fail "$shown: .subckt [lindex $fields 1] lies inside .subckt $inside"
            }
            set inside [string tolower [lindex $fields 1]]
            if {[dict exists $subcircuits $inside]} {
                dilvec::fail "$shown holds .subckt [lindex $fields 1] twice"
            }
            set ports [lmap field [lrange $fields 2 end] {expr {[string first = $field] < 0 ? $field : [continue]}}]
            dict set subcircuits $inside [dict create name [lindex $fields 1] ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside eq ""} {
            if {$first eq ".global"} {
                lappend globals {*}[lmap net [lrange $fields 1 end] {string tolower $net}]
            }
            continue
        }
        if {[string index $first 0] in {r c}} continue
        if {[string index $first 0] ne "x"} {
            dilvec::fail "$shown: cannot read '$statement' in .subckt $inside, where the bench expects only X, R and C lines"
        }
        set elements [dict get $subcircuits $inside elements]
        lappend elements $fields
        dict set subcircuits $inside elements $elements
    }
    if {$inside ne ""} {
        dilvec::fail "$shown: .subckt $inside has no .ends"
    }
    set key [string tolower $top]
    if {![dict exists $subcircuits $key]} {
        dilvec::fail "$shown holds no .subckt $top"
    }

    # Top ports to the bench's nets
    set ports [dict get $subcircuits $key ports]
    set outside [dict create]
    foreach port $ports {
        set net [string tolower $port]
        dict set outside $net [expr {$net eq "vss" ? "0" : $net}]
    }

    # Devices, walked down from the top
    set found {lv {} hbt {}}
    set pending [list [list $key "" xdut. $outside {}]]
    while {[llength $pending] > 0} {
        set pending [lassign $pending entry]
        lassign $entry cell prefix scope nets above
        foreach fields [dict get $subcircuits $cell elements] {
            set positional [lmap field $fields {expr {[string first = $field] < 0 ? $field : [continue]}}]
            set name [lindex $positional 0]
            set model [string tolower [lindex $positional end]]
            set nodes [lmap node [lrange $positional 1 end-1] {
                set node [string tolower $node]
                if {$node in {0 gnd}} {
                    string cat 0
                } elseif {$node in $globals} {
                    string cat $node
                } elseif {[dict exists $nets $node]} {
                    dict get $nets $node
                } else {
                    string cat $scope$node
                }
            }]
            if {[dict exists $subcircuits $model]} {
                if {$model in $above || $model eq $cell} {
                    dilvec::fail "$shown: .subckt [dict get $subcircuits $model name] holds itself"
                }
                set inner [dict get $subcircuits $model ports]
                if {[llength $inner] != [llength $nodes]} {
                    dilvec::fail "$shown: $prefix$name has [llength $nodes] nodes, and [dict get $subcircuits $model name] has [llength $inner] ports"
                }
                set map [dict create]
                foreach port $inner node $nodes {
                    dict set map [string tolower $port] $node
                }
                lappend pending [list $model $prefix$name. $scope[string tolower $name]. $map [list {*}$above $cell]]
            } elseif {$model in $lv_models || $model eq $hbt_model} {
                if {[llength $nodes] != 4} {
                    dilvec::fail "$shown: cannot read the device line '[join $fields]' in .subckt [dict get $subcircuits $cell name], which needs four nodes"
                }
                dict lappend found [expr {$model eq $hbt_model ? "hbt" : "lv"}] $prefix$name $nodes
            } elseif {$model ni $other_models} {
                dilvec::fail "$shown: '[join $fields]' in .subckt [dict get $subcircuits $cell name] is no kit device or cell that the bench knows"
            }
        }
    }
    if {[llength [dict get $found lv]] == 0} {
        dilvec::fail "$shown: .subckt $top holds no sg13_lv device"
    }
    if {[llength [dict get $found hbt]] == 0} {
        dilvec::fail "$shown: .subckt $top holds no npn13G2"
    }
    return [dict create ports $ports lv [dict get $found lv] hbt [dict get $found hbt]]
}

# The net of a node as the schematic names it: without the bench's xdut.
# and without the suffix __... that the extraction adds to each piece of a net
proc dilvec::stress::net {node} {
    regsub {^xdut\.} $node "" node
    regsub {__.*$} $node "" node
    return $node
}

# Every node that the figures need, ground left out
proc dilvec::stress::nodes {cell} {
    set nodes {}
    foreach kind {lv hbt} {
        foreach {name terminals} [dict get $cell $kind] {
            foreach node $terminals {
                if {$node ne "0"} {
                    dict set nodes $node 1
                }
            }
        }
    }
    return [dict keys $nodes]
}

# The device of the I straight pair on LOADP, found by its collector and
# base nets so that it is found in the schematic and in the extraction alike
proc dilvec::stress::hand_device {cell} {
    set found {}
    foreach {name terminals} [dict get $cell hbt] {
        lassign $terminals collector base
        if {[net $collector] eq "loadp" && [net $base] eq "ip"} {
            lappend found $name $terminals
        }
    }
    if {[llength $found] != 2} {
        dilvec::fail "the netlist holds [expr {[llength $found] / 2}] npn13G2 with the collector on LOADP and the base on IP, not one"
    }
    return $found
}

# DECK
# The levels of each control input over the sweep, as pairs of sweep value
# and volts
proc dilvec::stress::Levels {points path bit high} {
    set levels {}
    set index 0
    foreach point $points {
        lassign $point tag i_code i_crossed q_code q_crossed
        set code [expr {$path eq "i" ? $i_code : $q_code}]
        set crossed [expr {$path eq "i" ? $i_crossed : $q_crossed}]
        set on [expr {$bit eq "s" ? $crossed : ($code >> $bit) & 1}]
        lappend levels $index [expr {$on ? $high : 0}]
        incr index
    }
    return $levels
}

proc dilvec::stress::deck {design sizing corner header netlist ports nodes logic} {
    variable values_file
    variable chunk
    variable steps
    variable solver
    set name [dict get $corner name]
    set expected [dict keys $dilvec::top::ports]
    if {[lsort [lmap port $ports {string toupper $port}]] ne [lsort $expected]} {
        dilvec::fail "phase_shifter has the ports '$ports', not '$expected'"
    }
    set lines [list "phase_shifter stress bench at corner $name" \
        "* generated by bin/dilvec bench stress from design/phase_shifter.tcl and build/sizing.tcl" ""]
    lappend lines "* MODELS, CORNER AND CELL" ".include \"$header\"" ".include \"$netlist\"" ""
    lappend lines [dilvec::bench::InductorParams $sizing] {*}[dilvec::bench::ShuntInductor $design] ""

    set source [dilvec::bench::Number [dict get $design source_ohm]]
    set load [dilvec::bench::Number [dict get $design load_ohm]]
    lappend lines "* SUPPLIES, TERMINATIONS AND LOADS" "Vcc vcc 0 {vdd}" "Vddl vddl 0 {vdd_logic}" \
        "Rrfp rfp 0 $source" "Rrfn rfn 0 $source" "Routp outp 0 $load" "Routn outn 0 $load" \
        "Xloadp loadp vcc shunt_inductor" "Xloadn loadn vcc shunt_inductor" ""

    # Each control input follows the sweep of the index node, a step of the
    # sweep at a time, so that every point starts from the solution of the one
    # before. The inputs are driven as currents into 1 ohm, because KLU
    # could not solve the first point with voltage-type B sources.
    set points [points]
    set high [dilvec::bench::Number $logic]
    lappend lines "* CONTROL INPUTS, ONE POINT FOR EACH VALUE OF THE INDEX" "Vindex index 0 0"
    foreach path {i q} {
        foreach bit {0 1 2 3 4 5 s} {
            set net [expr {$bit eq "s" ? "s_$path" : "d_$path$bit"}]
            lappend lines "R$net $net 0 1" "B$net 0 $net I = pwl(v(index), [join [Levels $points $path $bit $high] {, }])"
        }
    }
    set nets [lmap port $ports {expr {[string tolower $port] eq "vss" ? "0" : [string tolower $port]}}]
    lappend lines "Xdut [join $nets] phase_shifter" ""

    lappend lines ".control" "set num_threads=1" {*}$solver
    lappend lines "dc vindex 0 [expr {[llength $points] - 1}] [dilvec::bench::Number [expr {1.0 / $steps}]]"
    set vectors [lmap node [linsert $nodes 0 index] {string cat v($node)}]
    set index 0
    foreach point $points {
        set sample [expr {$index * $steps}]
        lappend lines "echo \"@@ [lindex $point 0]\" >> $values_file"
        for {set first 0} {$first < [llength $vectors]} {incr first $chunk} {
            set some [lrange $vectors $first [expr {$first + $chunk - 1}]]
            lappend lines "print [join [lmap vector $some {string cat $vector \[$sample\]}]] >> $values_file"
        }
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# VALUES
# The printed node voltages in segments, each begun by a line @@ TAG and
# holding a dict of node and volts. Every line of a segment names the same
# sample of the sweep. Any other line fails.
proc dilvec::stress::values {text path} {
    set shown [dilvec::design::shown $path]
    set segments [dict create]
    set tag ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^@@ (\S+)\s*$} $line -> next]} {
            if {[dict exists $segments $next]} {
                dilvec::fail "$shown line $number: the point $next is printed twice"
            }
            set tag $next
            set sample ""
            dict set segments $tag [dict create]
            continue
        }
        if {$tag eq "" || ![regexp {^\s*v\((\S+)\)\[(\d+)\]\s*=\s*(\S*)\s*$} $line -> node index value]} {
            dilvec::fail "$shown line $number: cannot read '$line'"
        }
        if {![dilvec::is_number $value]} {
            dilvec::fail "$shown line $number: v($node) = '$value' at $tag is no number"
        }
        if {$sample eq ""} {
            set sample $index
        } elseif {$index != $sample} {
            dilvec::fail "$shown line $number: sample $index of v($node) at $tag, where the lines before give sample $sample"
        }
        set node [string tolower $node]
        if {[dict exists $segments $tag $node]} {
            dilvec::fail "$shown line $number: v($node) is printed twice at $tag"
        }
        dict set segments $tag $node $value
    }
    return $segments
}

# Every point once, no other, each with every node and with the index node
# at its place in the sweep. A sweep that stopped early would leave the
# later samples at its last point.
proc dilvec::stress::check {segments nodes} {
    set tags [lmap point [points] {lindex $point 0}]
    set place -1
    foreach tag $tags {
        incr place
        if {![dict exists $segments $tag]} {
            dilvec::fail "the run printed no point $tag ([described $tag])"
        }
        foreach node [linsert $nodes 0 index] {
            if {![dict exists $segments $tag $node]} {
                dilvec::fail "the run printed no v($node) at $tag"
            }
        }
        set index [dict get $segments $tag index]
        if {abs($index - $place) > 1e-6} {
            dilvec::fail "the index node is [format %g $index] at $tag, not $place"
        }
    }
    foreach tag [dict keys $segments] {
        if {$tag ni $tags} {
            dilvec::fail "the run printed the point $tag, which the bench does not step"
        }
    }
}

proc dilvec::stress::Voltage {values node} {
    if {$node eq "0"} {
        return 0.0
    }
    return [dict get $values $node]
}

# STRESS
# The largest voltage across two terminals of any sg13_lv device and the
# largest collector-emitter voltage of any npn13G2 over every point, each as
# its value, device, point and the terminals that carry it
proc dilvec::stress::worst {segments cell} {
    variable terminals
    set lv [list -inf {} {} {}]
    set hbt [list -inf {} {} {}]
    dict for {tag values} $segments {
        foreach {name nodes} [dict get $cell lv] {
            set high 0
            set low 0
            set voltages [lmap node $nodes {Voltage $values $node}]
            foreach index {1 2 3} {
                if {[lindex $voltages $index] > [lindex $voltages $high]} {
                    set high $index
                }
                if {[lindex $voltages $index] < [lindex $voltages $low]} {
                    set low $index
                }
            }
            set spread [expr {[lindex $voltages $high] - [lindex $voltages $low]}]
            if {$spread > [lindex $lv 0]} {
                set lv [list $spread $name $tag [lmap index [list $high $low] {lindex [dict get $terminals lv] $index}]]
            }
        }
        foreach {name nodes} [dict get $cell hbt] {
            lassign $nodes collector base emitter
            set vce [expr {[Voltage $values $collector] - [Voltage $values $emitter]}]
            if {$vce > [lindex $hbt 0]} {
                set hbt [list $vce $name $tag {collector emitter}]
            }
        }
    }
    return [dict create lv $lv hbt $hbt]
}

# HAND VALUE
# VCE of the on pair's device with the I DAC at full scale: VCC less the
# drop of half the corner's full scale across the shunt inductor's series R
# in parallel with the load rppd, less dilvec's emitter estimate
proc dilvec::stress::hand {sizing corner} {
    set name [dict get $corner name]
    foreach key [list dac.full_scale.${name}_ma vga.lshunt.rs_ohm vga.rload.ohm bias.emitter.${name}_v] {
        if {![dict exists $sizing $key]} {
            dilvec::fail "the sizing has no $key"
        }
    }
    set series [dict get $sizing vga.lshunt.rs_ohm]
    set load [dict get $sizing vga.rload.ohm]
    set ohm [expr {$series * $load / ($series + $load)}]
    set drop [expr {[dict get $sizing dac.full_scale.${name}_ma] * 1e-3 / 2.0 * $ohm}]
    set emitter [dict get $sizing bias.emitter.${name}_v]
    return [dict create ohm $ohm drop $drop emitter $emitter vce [expr {[dict get $corner vdd] - $drop - $emitter}]]
}

# COMMAND
proc dilvec::stress::run {root args} {
    variable values_file
    variable table_file
    variable hand_point
    set start [clock milliseconds]
    set inputs [dilvec::bench::Inputs $root stress $args]
    dict with inputs {}
    set cell [devices [dilvec::read_text $netlist] $netlist phase_shifter]
    set nodes [nodes $cell]
    lassign [hand_device $cell] hand_name hand_nodes
    set point [hand $sizing $corner]

    file mkdir $out
    foreach stale [list stress.log $values_file $table_file] {
        file delete [file join $out $stale]
    }

    # Every npn13G2 runs with selft=0. With self-heating the solver lost the
    # sweep next to the tails that carry no current (slow_hot, extracted
    # cells), and the heating lowers VCE by about 6 mV at full scale, so the
    # figures without it lie on the safe side.
    set cooled [file join $out stress_cells.spice]
    dilvec::write_text $cooled [dilvec::reference::without_heating [dilvec::read_text $netlist] $netlist]
    set logic [dilvec::dac::logic_level $header]
    dilvec::write_text [file join $out stress.sp] \
        [deck $design $sizing $corner $header $cooled [dict get $cell ports] $nodes $logic]
    dilvec::ngspice $out stress "the stress bench at corner [dict get $corner name]"
    set path [file join $out $values_file]
    set segments [values [dilvec::read_text $path] $path]
    check $segments $nodes
    set worst [worst $segments $cell]

    # Worst device of each point
    set rows [list "# generated by bin/dilvec bench stress at corner [dict get $corner name]" \
        [format "# %-10s %8s  %-24s %8s  %s" point lv_v "lv device" vce_v "npn13G2"]]
    foreach entry [points] {
        set tag [lindex $entry 0]
        set one [worst [dict create $tag [dict get $segments $tag]] $cell]
        lappend rows [format "%-12s %8.4f  %-24s %8.4f  %s" $tag [lindex [dict get $one lv] 0] \
            [lindex [dict get $one lv] 1] [lindex [dict get $one hbt] 0] [lindex [dict get $one hbt] 1]]
    }
    dilvec::write_text [file join $out $table_file] [join $rows \n]\n

    lassign $hand_nodes collector base emitter
    set values [dict get $segments $hand_point]
    set measured [expr {[Voltage $values $collector] - [Voltage $values $emitter]}]
    lassign [dict get $worst lv] lv_v lv_device lv_tag lv_pair
    lassign [dict get $worst hbt] vce_v vce_device vce_tag
    set lines [list \
        "lv_max_v = [format %.4f $lv_v]" \
        "vce_max_v = [format %.4f $vce_v]" \
        "vce_hand_v = [format %.4f [dict get $point vce]]" \
        "vce_bench_v = [format %.4f $measured]" \
        "vce_hand_gap_v = [format %.4f [expr {$measured - [dict get $point vce]}]]" \
        "lv_devices = [expr {[llength [dict get $cell lv]] / 2}]" \
        "npn_devices = [expr {[llength [dict get $cell hbt]] / 2}]" \
        "# lv_max_v on $lv_device, [join $lv_pair { to }], at $lv_tag ([described $lv_tag])" \
        "# vce_max_v on $vce_device at $vce_tag ([described $vce_tag])" \
        [format "# vce_hand_v = %.4f V - %.2f mA x %.3f ohm - %.4f V, against %s at %s" [dict get $corner vdd] \
            [expr {[dict get $sizing dac.full_scale.[dict get $corner name]_ma] / 2.0}] [dict get $point ohm] \
            [dict get $point emitter] $hand_name $hand_point] \
        "seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"]
    puts [join $lines \n]
}
