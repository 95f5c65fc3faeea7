namespace eval dilvec::network {
    # Ports of the reduced network, in the order of its matrix
    variable ports {ip in qp qn loadp loadn}

    # Where each pair's four ports (b1 b2 c1 c2) land. A crossed pair has its
    # collectors on the opposite load nodes.
    variable pairs {
        is {0 1 4 5}
        ix {0 1 5 4}
        qs {2 3 4 5}
        qx {2 3 5 4}
    }
}

# COMPLEX MATRICES AS FLAT LISTS
# An n x n complex matrix is a flat list of 2 n^2 numbers, row by row, with
# the real part of each entry before its imaginary part. A vector holds 2 n.

proc dilvec::network::zeros {count} {
    return [lrepeat [expr {2 * $count}] 0.0]
}

# Solves matrix x = vector by Gaussian elimination with partial pivoting.
proc dilvec::network::solve {n matrix vector} {
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set largest -1.0
        for {set row $k} {$row < $n} {incr row} {
            set at [expr {2 * ($row * $n + $k)}]
            set size [expr {abs([lindex $matrix $at]) + abs([lindex $matrix $at+1])}]
            if {$size > $largest} {
                set largest $size
                set pivot $row
            }
        }
        if {$largest == 0.0} {
            dilvec::fail "singular network matrix at row $k"
        }
        if {$pivot != $k} {
            set first [expr {2 * $k * $n}]
            set second [expr {2 * $pivot * $n}]
            set last [expr {2 * $n - 1}]
            set upper [lrange $matrix $first $first+$last]
            set lower [lrange $matrix $second $second+$last]
            set matrix [lreplace $matrix $first $first+$last {*}$lower]
            set matrix [lreplace $matrix $second $second+$last {*}$upper]
            set upper [lrange $vector [expr {2 * $k}] [expr {2 * $k + 1}]]
            set lower [lrange $vector [expr {2 * $pivot}] [expr {2 * $pivot + 1}]]
            set vector [lreplace $vector [expr {2 * $k}] [expr {2 * $k + 1}] {*}$lower]
            set vector [lreplace $vector [expr {2 * $pivot}] [expr {2 * $pivot + 1}] {*}$upper]
        }

        set at [expr {2 * ($k * $n + $k)}]
        set hr [lindex $matrix $at]
        set hi [lindex $matrix $at+1]
        set hd [expr {$hr * $hr + $hi * $hi}]
        set vr [lindex $vector [expr {2 * $k}]]
        set vi [lindex $vector [expr {2 * $k + 1}]]
        for {set row [expr {$k + 1}]} {$row < $n} {incr row} {
            set at [expr {2 * ($row * $n + $k)}]
            set ar [lindex $matrix $at]
            set ai [lindex $matrix $at+1]
            if {$ar == 0.0 && $ai == 0.0} continue
            set fr [expr {($ar * $hr + $ai * $hi) / $hd}]
            set fi [expr {($ai * $hr - $ar * $hi) / $hd}]
            for {set column [expr {$k + 1}]} {$column < $n} {incr column} {
                set from [expr {2 * ($k * $n + $column)}]
                set to [expr {2 * ($row * $n + $column)}]
                set br [lindex $matrix $from]
                set bi [lindex $matrix $from+1]
                lset matrix $to [expr {[lindex $matrix $to] - ($fr * $br - $fi * $bi)}]
                lset matrix $to+1 [expr {[lindex $matrix $to+1] - ($fr * $bi + $fi * $br)}]
            }
            set to [expr {2 * $row}]
            lset vector $to [expr {[lindex $vector $to] - ($fr * $vr - $fi * $vi)}]
            lset vector $to+1 [expr {[lindex $vector $to+1] - ($fr * $vi + $fi * $vr)}]
        }
    }

    set result [zeros $n]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sr [lindex $vector [expr {2 * $row}]]
        set si [lindex $vector [expr {2 * $row + 1}]]
        for {set column [expr {$row + 1}]} {$column < $n} {incr column} {
            set at [expr {2 * ($row * $n + $column)}]
            set ar [lindex $matrix $at]
            set ai [lindex $matrix $at+1]
            set xr [lindex $result [expr {2 * $column}]]
            set xi [lindex $result [expr {2 * $column + 1}]]
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        set at [expr {2 * ($row * $n + $row)}]
        set ar [lindex $matrix $at]
        set ai [lindex $matrix $at+1]
        set ad [expr {$ar * $ar + $ai * $ai}]
        lset result [expr {2 * $row}] [expr {($sr * $ar + $si * $ai) / $ad}]
        lset result [expr {2 * $row + 1}] [expr {($si * $ar - $sr * $ai) / $ad}]
    }
    return $result
}

# NETWORK OF NAMED NODES
# A network is a dict of its node names, their matrix and the injected
# currents. Node gnd is the reference and is never stamped.
proc dilvec::network::create {nodes} {
    set index [dict create]
    foreach node $nodes {
        if {$node eq "gnd" || [dict exists $index $node]} {
            dilvec::fail "network node '$node' is the reference or given twice"
        }
        dict set index $node [dict size $index]
    }
    set n [llength $nodes]
    return [dict create nodes $nodes index $index n $n \
        matrix [zeros [expr {$n * $n}]] currents [zeros $n]]
}

proc dilvec::network::Index {network node} {
    if {$node eq "gnd"} {
        return -1
    }
    if {![dict exists $network index $node]} {
        dilvec::fail "network has no node '$node'"
    }
    return [dict get $network index $node]
}

proc dilvec::network::Add {variable row column real imaginary} {
    upvar 1 $variable network
    if {$row < 0 || $column < 0} return
    set at [expr {2 * ($row * [dict get $network n] + $column)}]
    set matrix [dict get $network matrix]
    dict set network matrix {}
    lset matrix $at [expr {[lindex $matrix $at] + $real}]
    lset matrix $at+1 [expr {[lindex $matrix $at+1] + $imaginary}]
    dict set network matrix $matrix
}

# An admittance {real imaginary} between two nodes
proc dilvec::network::admittance {variable a b value} {
    upvar 1 $variable network
    lassign $value real imaginary
    set i [Index $network $a]
    set j [Index $network $b]
    Add network $i $i $real $imaginary
    Add network $j $j $real $imaginary
    Add network $i $j [expr {-$real}] [expr {-$imaginary}]
    Add network $j $i [expr {-$real}] [expr {-$imaginary}]
}

proc dilvec::network::resistor {variable a b ohm} {
    upvar 1 $variable network
    if {!($ohm > 0.0)} {
        dilvec::fail "resistor of $ohm ohm between $a and $b"
    }
    admittance network $a $b [list [expr {1.0 / $ohm}] 0.0]
}

proc dilvec::network::capacitor {variable a b farad omega} {
    upvar 1 $variable network
    admittance network $a $b [list 0.0 [expr {$omega * $farad}]]
}

# Series resistance and capacitance between two nodes
proc dilvec::network::series_rc {variable a b ohm farad omega} {
    upvar 1 $variable network
    admittance network $a $b [dilvec::vector::inverse [list $ohm [expr {-1.0 / ($omega * $farad)}]]]
}

# Series inductance and resistance between two nodes
proc dilvec::network::series_rl {variable a b ohm henry omega} {
    upvar 1 $variable network
    admittance network $a $b [dilvec::vector::inverse [list $ohm [expr {$omega * $henry}]]]
}

# Current {real imaginary} injected into a node
proc dilvec::network::inject {variable node value} {
    upvar 1 $variable network
    set i [Index $network $node]
    if {$i < 0} return
    lassign $value real imaginary
    set currents [dict get $network currents]
    lset currents [expr {2 * $i}] [expr {[lindex $currents [expr {2 * $i}]] + $real}]
    lset currents [expr {2 * $i + 1}] [expr {[lindex $currents [expr {2 * $i + 1}]] + $imaginary}]
    dict set network currents $currents
}

# Node voltages of the whole network
proc dilvec::network::voltages {network} {
    set values [solve [dict get $network n] [dict get $network matrix] [dict get $network currents]]
    set result [dict create]
    foreach node [dict get $network nodes] {real imaginary} $values {
        dict set result $node [list $real $imaginary]
    }
    return $result
}

# REDUCTION TO THE PORTS
# The linear network is reduced once per frequency onto the ports, with every
# other node eliminated: Y v = J on the ports, and the voltage between the
# output nodes plus and minus as a + b v.
proc dilvec::network::reduce {network ports plus minus} {
    set n [dict get $network n]
    set matrix [dict get $network matrix]
    set currents [dict get $network currents]
    set outer [lmap port $ports {Index $network $port}]
    set inner {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i ni $outer} {
            lappend inner $i
        }
    }
    set m [llength $inner]
    set p [llength $outer]

    # Blocks of the matrix
    set entry [list apply {{matrix n row column} {
        set at [expr {2 * ($row * $n + $column)}]
        lrange $matrix $at $at+1
    }}]
    set inner_matrix {}
    foreach row $inner {
        foreach column $inner {
            lappend inner_matrix {*}[{*}$entry $matrix $n $row $column]
        }
    }

    # Inner voltages per unit port voltage and from the sources alone
    set columns {}
    foreach column $outer {
        set right {}
        foreach row $inner {
            lassign [{*}$entry $matrix $n $row $column] real imaginary
            lappend right [expr {-$real}] [expr {-$imaginary}]
        }
        lappend columns [solve $m $inner_matrix $right]
    }
    set right {}
    foreach row $inner {
        lappend right {*}[lrange $currents [expr {2 * $row}] [expr {2 * $row + 1}]]
    }
    set driven [solve $m $inner_matrix $right]

    # Ports: Y = Ypp + Ypi X, J = Jp - Ypi x0
    set reduced {}
    set injected {}
    foreach row $outer {
        set coupling {}
        foreach k $inner {
            lappend coupling {*}[{*}$entry $matrix $n $row $k]
        }
        foreach column $outer solution $columns {
            lappend reduced {*}[dilvec::vector::add [{*}$entry $matrix $n $row $column] [Dot $coupling $solution]]
        }
        lappend injected {*}[dilvec::vector::subtract [lrange $currents [expr {2 * $row}] [expr {2 * $row + 1}]] \
            [Dot $coupling $driven]]
    }

    # Output voltage as a + b v
    set output {}
    foreach node [list $plus $minus] {
        set i [Index $network $node]
        set k [lsearch -exact $inner $i]
        if {$k < 0} {
            dilvec::fail "output node '$node' is a port or the reference"
        }
        lappend output $k
    }
    lassign $output kp km
    set a [list [expr {[lindex $driven [expr {2 * $kp}]] - [lindex $driven [expr {2 * $km}]]}] \
                [expr {[lindex $driven [expr {2 * $kp + 1}]] - [lindex $driven [expr {2 * $km + 1}]]}]]
    set b {}
    foreach solution $columns {
        lappend b [expr {[lindex $solution [expr {2 * $kp}]] - [lindex $solution [expr {2 * $km}]]}] \
                  [expr {[lindex $solution [expr {2 * $kp + 1}]] - [lindex $solution [expr {2 * $km + 1}]]}]
    }
    return [dict create n $p ports $ports matrix $reduced currents $injected a $a b $b]
}

# PAIRS ON THE REDUCED NETWORK
# Adds a four-port (flat, 32 numbers) to a flat size x size matrix at the
# given places.
proc dilvec::network::scatter {variable size places values} {
    upvar 1 $variable matrix
    set at 0
    foreach row $places {
        foreach column $places {
            set to [expr {2 * ($row * $size + $column)}]
            lset matrix $to [expr {[lindex $matrix $to] + [lindex $values $at]}]
            lset matrix $to+1 [expr {[lindex $matrix $to+1] + [lindex $values $at+1]}]
            incr at 2
        }
    }
}

# The straight pair carries a positive code and the crossed pair a negative
# one. The pair not in use sits at code 0, an off tail.
proc dilvec::network::split_code {code} {
    if {$code >= 0} {
        return [list $code 0]
    }
    return [list 0 [expr {-$code}]]
}

# Sum of the products of two flat complex vectors of equal length
proc dilvec::network::Dot {a b} {
    set real 0.0
    set imaginary 0.0
    foreach {ar ai} $a {br bi} $b {
        set real [expr {$real + $ar * $br - $ai * $bi}]
        set imaginary [expr {$imaginary + $ar * $bi + $ai * $br}]
    }
    return [list $real $imaginary]
}

# The I path at one signed code folded into the reduced network: the I bases
# are eliminated, leaving the Q bases and the load nodes as
# (P + Q stamp) v = j and the output as alpha + beta v.
proc dilvec::network::prepare {reduced matrices code} {
    variable pairs
    lassign [split_code $code] straight crossed
    set matrix [dict get $reduced matrix]
    scatter matrix 6 [dict get $pairs is] [dict get $matrices $straight]
    scatter matrix 6 [dict get $pairs ix] [dict get $matrices $crossed]
    set currents [dict get $reduced currents]
    set entry [list apply {{matrix row column} {
        set at [expr {2 * ($row * 6 + $column)}]
        lrange $matrix $at $at+1
    }}]

    set block {}
    foreach row {0 1} {
        foreach column {0 1} {
            lappend block {*}[{*}$entry $matrix $row $column]
        }
    }
    set columns {}
    foreach column {2 3 4 5} {
        lappend columns [solve 2 $block [concat [{*}$entry $matrix 0 $column] [{*}$entry $matrix 1 $column]]]
    }
    set driven [solve 2 $block [lrange $currents 0 3]]

    set schur {}
    set right {}
    foreach row {2 3 4 5} {
        set coupling [concat [{*}$entry $matrix $row 0] [{*}$entry $matrix $row 1]]
        foreach column {2 3 4 5} solution $columns {
            lappend schur {*}[dilvec::vector::subtract [{*}$entry $matrix $row $column] [Dot $coupling $solution]]
        }
        lappend right {*}[dilvec::vector::subtract [lrange $currents [expr {2 * $row}] [expr {2 * $row + 1}]] \
            [Dot $coupling $driven]]
    }

    set b [dict get $reduced b]
    set inner [lrange $b 0 3]
    set alpha [dilvec::vector::add [dict get $reduced a] [Dot $inner $driven]]
    set beta {}
    foreach column {2 3 4 5} solution $columns {
        lappend beta {*}[dilvec::vector::subtract [lrange $b [expr {2 * $column}] [expr {2 * $column + 1}]] \
            [Dot $inner $solution]]
    }
    return [dict create schur $schur right $right alpha $alpha beta $beta]
}

# The Q path at one signed code on the four remaining nodes
proc dilvec::network::q_stamp {matrices code} {
    lassign [split_code $code] straight crossed
    set matrix [zeros 16]
    scatter matrix 4 {0 1 2 3} [dict get $matrices $straight]
    scatter matrix 4 {0 1 3 2} [dict get $matrices $crossed]
    return $matrix
}

# Output voltage of the prepared I path with the Q path's stamp
proc dilvec::network::output {prepared stamp} {
    set matrix [dict get $prepared schur]
    set at 0
    foreach value $stamp {
        lset matrix $at [expr {[lindex $matrix $at] + $value}]
        incr at
    }
    set solution [solve 4 $matrix [dict get $prepared right]]
    return [dilvec::vector::add [dict get $prepared alpha] [Dot [dict get $prepared beta] $solution]]
}

# Port voltages of the reduced network with the four pairs on it, given as a
# dict of is, ix, qs and qx to their four-port matrices
proc dilvec::network::loaded {reduced matrices} {
    variable ports
    variable pairs
    set matrix [dict get $reduced matrix]
    dict for {name values} $matrices {
        scatter matrix 6 [dict get $pairs $name] $values
    }
    set result [dict create]
    foreach port $ports {real imaginary} [solve 6 $matrix [dict get $reduced currents]] {
        dict set result $port [list $real $imaginary]
    }
    return $result
}
