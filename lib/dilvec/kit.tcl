namespace eval dilvec::kit {
    variable name ihp-sg13g2
    variable corner_keys {name process res cap hbt vdd temp params}
}

proc dilvec::kit::check {kit} {
    variable name
    if {$kit ne $name} {
        dilvec::fail "kit '$kit' is not supported, dilvec sizes for $name only"
    }
}

# The shell's PDK names another kit on these machines, so it is set here.
proc dilvec::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        dilvec::fail "PDK_ROOT is not set, so the $name kit cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        dilvec::fail "kit root $path does not exist"
    }
    set ::env(PDK) $name
    return $path
}

proc dilvec::kit::models {kit_root} {
    return [file join $kit_root libs.tech ngspice models]
}

# TOML TABLES
# The [[wanted]] tables of a TOML file, each as the line of its header and a
# dict from each key to {line text}. Inside such a table every line must read
# as key = value, and no key may come twice, so that a damaged table is never
# skipped. The key = value lines before the first table come back as top.
# Other tables are passed over.
proc dilvec::kit::tables {path wanted} {
    set name [dilvec::design::shown $path]
    set top [dict create]
    set tables {}
    set table ""
    set number 0
    foreach line [split [dilvec::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[\s*([A-Za-z_]+)\s*\]\]$} $line -> table] || [regexp {^\[\s*([A-Za-z_.]+)\s*\]$} $line -> table]} {
            if {$table eq $wanted} {
                lappend tables [dict create line $number keys {}]
            }
            continue
        }

        if {$table eq ""} {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
                dict set top $key [list $number $text]
            }
            continue
        }
        if {$table ne $wanted} continue

        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            dilvec::fail "$name line $number: cannot read '$line' in a \[\[$wanted\]\] table"
        }
        set entry [lindex $tables end]
        if {[dict exists $entry keys $key]} {
            dilvec::fail "$name line $number: key $key is given twice in one \[\[$wanted\]\] table"
        }
        dict set entry keys $key [list $number $text]
        lset tables end $entry
    }
    return [dict create top $top tables $tables]
}

# LIMITS FILE CORNERS
# Only the [[corner]] tables and the kit line are read.
proc dilvec::kit::limits {path} {
    variable corner_keys
    set name [dilvec::design::shown $path]
    set read [tables $path corner]
    set corners [dict create]
    set kit ""
    if {[dict exists $read top kit]} {
        lassign [dict get $read top kit] number text
        regexp {^"([^"]*)"$} $text -> kit
    }
    set order {}
    foreach table [dict get $read tables] {
        set entry [dict create line [dict get $table line]]
        dict for {key place} [dict get $table keys] {
            lassign $place number text
            if {$key ni $corner_keys} {
                dilvec::fail "$name line $number: unknown key $key in a \[\[corner\]\] table"
            }
            dict set entry $key [TomlValue $name $number $key $text]
        }
        lappend order $entry
    }

    if {$kit eq ""} {
        dilvec::fail "$name: no kit line"
    }
    if {[llength $order] == 0} {
        dilvec::fail "$name: no \[\[corner\]\] table"
    }
    foreach entry $order {
        set start [dict get $entry line]
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                dilvec::fail "$name line $start: \[\[corner\]\] table without $key"
            }
        }
        set corner [dict get $entry name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $entry $key]]} {
                dilvec::fail "$name: corner $corner has a non-numeric $key"
            }
        }
        foreach key {res cap hbt} {
            if {![dict exists $entry $key]} {
                dict set entry $key typ
            }
            if {[dict get $entry $key] ni {typ wcs bcs}} {
                dilvec::fail "$name: corner $corner has $key = [dict get $entry $key], not typ, wcs or bcs"
            }
        }
        if {![dict exists $entry params]} {
            dict set entry params {}
        }
        if {[dict exists $corners $corner]} {
            dilvec::fail "$name: corner $corner is given twice"
        }
        dict set corners $corner [dict remove $entry line name]
    }
    return [dict create kit $kit corners $corners]
}

proc dilvec::kit::TomlValue {name number key text} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^\{(.*)\}\s*(#.*)?$} $text -> inner]} {
        set table [dict create]
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} {
                dilvec::fail "$name line $number: empty entry in the inline table of $key"
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $item -> inner_key inner_text]} {
                dilvec::fail "$name line $number: cannot read '$item' in the inline table of $key"
            }
            if {[string index $inner_text 0] eq "\{"} {
                dilvec::fail "$name line $number: nested table in $key"
            }
            dict set table $inner_key [TomlValue $name $number $key.$inner_key $inner_text]
        }
        return $table
    }
    dilvec::fail "$name line $number: cannot read the value of $key ($text)"
}

proc dilvec::kit::corner {limits corner} {
    set corners [dict get $limits corners]
    if {![dict exists $corners $corner]} {
        dilvec::fail "unknown corner '$corner', known corners are [join [dict keys $corners] {, }]"
    }
    return [dict merge [dict get $corners $corner] [dict create name $corner]]
}

# SPICE LIBRARIES
# Continuation lines are joined, comment lines and trailing ; comments dropped.
proc dilvec::kit::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string index $line 0] eq "*"} continue
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string range $line 0 $cut-1]
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} continue
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {[string trim $line] ne ""} {
            lappend statements [string trim $line]
        }
    }
    return $statements
}

# Lines from one matching START up to the next matching END
proc dilvec::kit::block {path start end what} {
    set lines {}
    set inside 0
    foreach line [split [dilvec::read_text $path] \n] {
        if {!$inside && [regexp -nocase $start $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[llength $lines] > 1 && [regexp -nocase $end $line]} {
                return [join $lines \n]
            }
        }
    }
    dilvec::fail "[dilvec::design::shown $path]: no complete $what"
}

# Text between .LIB NAME and .ENDL NAME
proc dilvec::kit::section {path section} {
    return [block $path "^\\.lib\\s+$section\\s*\$" "^\\.endl\\s+$section\\s*\$" "section $section"]
}

# Text of one .subckt NAME up to its .ends
proc dilvec::kit::subckt {path name} {
    return [block $path "^\\.subckt\\s+$name\\s" "^\\.ends\\s+$name\\s*\$" "subcircuit $name"]
}

# name=value pairs of a statement, values quoted or bare
proc dilvec::kit::assignments {statement} {
    set pairs [dict create]
    set pattern {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^\}]*\}|[^\s=]+)}
    foreach {- key value} [regexp -all -inline $pattern $statement] {
        dict set pairs [string tolower $key] [string trim $value "'{}"]
    }
    return $pairs
}

# .param lines of a section, evaluated in order
proc dilvec::kit::section_params {path section} {
    set values [dict create]
    foreach statement [statements [section $path $section]] {
        if {![regexp -nocase {^\.param\s+(.*)$} $statement -> body]} continue
        dict for {key text} [assignments $body] {
            dict set values $key [evaluate $text $values]
        }
    }
    return $values
}

# SPICE EXPRESSIONS
# Numbers, names found in VALUES, parentheses and the arithmetic and
# comparison operators. Anything else, a function call or a unit suffix
# included, is refused rather than guessed.
proc dilvec::kit::evaluate {text values} {
    set pattern {\s*(?:((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)|([A-Za-z_][A-Za-z0-9_]*)|(\*\*|[-+*/()]|[<>]=?))}
    set expression ""
    set rest $text
    while {[string trim $rest] ne ""} {
        if {![regexp "^$pattern" $rest all number word operator]} {
            dilvec::fail "cannot evaluate '$text' at '[string trim $rest]'"
        }
        if {$number ne ""} {
            # Scanned as floating point, because Tcl would divide integers as integers
            append expression " " [scan $number %g]
        } elseif {$word ne ""} {
            set key [string tolower $word]
            if {![dict exists $values $key]} {
                dilvec::fail "cannot evaluate '$text': $key is not defined"
            }
            append expression " (" [dict get $values $key] ")"
        } else {
            append expression " " $operator
        }
        set rest [string range $rest [string length $all] end]
    }
    if {[catch {expr "double($expression)"} result]} {
        dilvec::fail "cannot evaluate '$text': $result"
    }
    return $result
}

# KIT RULES
# Minimum sizes and the grid come from the kit's own device generator data.
proc dilvec::kit::rules {kit_root} {
    set path [file join $kit_root libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    set text [dilvec::read_text $path]
    set rules [dict create]
    foreach {key entry} {grid grid rppd_min_w_um rppd_minW rppd_min_l_um rppd_minL cmim_min_um cmim_minLW} {
        if {![regexp "\"$entry\":\\s*\"?(\[0-9.eE+-\]+)u?\"?" $text -> value]} {
            dilvec::fail "[dilvec::design::shown $path]: no $entry"
        }
        dict set rules $key $value
    }
    return $rules
}

proc dilvec::kit::snap {value grid} {
    return [expr {round($value / $grid) * $grid}]
}
