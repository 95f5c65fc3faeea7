namespace eval dilvec::vector {
    variable pi [expr {acos(-1.0)}]
}

# STATES
proc dilvec::vector::angles {states} {
    set step [expr {360.0 / $states}]
    set angles {}
    for {set k 0} {$k < $states} {incr k} {
        lappend angles [expr {$k * $step}]
    }
    return $angles
}

# Ideal I and Q weights, one {cos sin} pair per state
proc dilvec::vector::weights {states} {
    variable pi
    set weights {}
    foreach angle [angles $states] {
        set radians [expr {$angle * $pi / 180.0}]
        lappend weights [list [expr {cos($radians)}] [expr {sin($radians)}]]
    }
    return $weights
}

# PHASE ARITHMETIC
# Into (-180, 180], so that -180 maps to 180.
proc dilvec::vector::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc dilvec::vector::phase_difference {a b} {
    return [wrap_deg [expr {$a - $b}]]
}

# COMPLEX NUMBERS
# A complex number is a list {real imaginary}.
proc dilvec::vector::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc dilvec::vector::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc dilvec::vector::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc dilvec::vector::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc dilvec::vector::inverse {a} {
    return [divide {1.0 0.0} $a]
}

proc dilvec::vector::scale {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc dilvec::vector::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc dilvec::vector::phase_deg {a} {
    variable pi
    lassign $a ar ai
    return [expr {atan2($ai, $ar) * 180.0 / $pi}]
}

# Admittance of a capacitance at angular frequency omega
proc dilvec::vector::capacitor {omega capacitance} {
    return [list 0.0 [expr {$omega * $capacitance}]]
}

# Series connection of two admittances
proc dilvec::vector::series {a b} {
    return [inverse [add [inverse $a] [inverse $b]]]
}

# NODAL ANALYSIS
# Solves Y v = i by Gaussian elimination with partial pivoting. Y is a list
# of rows of complex entries, i a list of complex entries.
proc dilvec::vector::solve {matrix currents} {
    set size [llength $currents]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [list [lindex $currents $row]]]
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest 0.0
        for {set row $column} {$row < $size} {incr row} {
            set size_here [magnitude [lindex $matrix $row $column]]
            if {$size_here > $largest} {
                set largest $size_here
                set pivot $row
            }
        }
        if {$largest == 0.0} {
            error "singular nodal matrix at node $column"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [divide [lindex $matrix $row $column] $head]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [subtract [lindex $matrix $row $k] \
                    [multiply $factor [lindex $matrix $column $k]]]
            }
        }
    }

    set voltages [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [subtract $sum [multiply [lindex $matrix $row $k] [lindex $voltages $k]]]
        }
        lset voltages $row [divide $sum [lindex $matrix $row $row]]
    }
    return $voltages
}

# Admittance matrix helpers: nodes are numbered from 0, ground is -1.
proc dilvec::vector::matrix {size} {
    return [lrepeat $size [lrepeat $size {0.0 0.0}]]
}

proc dilvec::vector::stamp {variable a b admittance} {
    upvar 1 $variable matrix
    foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
        if {$row < 0 || $column < 0} continue
        lset matrix $row $column [add [lindex $matrix $row $column] [scale $admittance $sign]]
    }
}

# Current gm (v(control) - v(reference)) leaving node from and entering node to
proc dilvec::vector::stamp_transconductance {variable from to control reference gm} {
    upvar 1 $variable matrix
    foreach {row sign} [list $from 1 $to -1] {
        if {$row < 0} continue
        foreach {column direction} [list $control 1 $reference -1] {
            if {$column < 0} continue
            lset matrix $row $column [add [lindex $matrix $row $column] \
                [list [expr {$sign * $direction * $gm}] 0.0]]
        }
    }
}
