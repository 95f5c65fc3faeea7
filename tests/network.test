namespace eval ::network_test {
    namespace import ::tcltest::*

    # HELPERS

    # 1 when the complex value lies within tolerance of the hand value, by
    # the distance between the two relative to the hand value's magnitude
    proc near {value hand {tolerance 1e-9}} {
        lassign $value real imaginary
        lassign $hand hand_real hand_imaginary
        set distance [expr {hypot($real - $hand_real, $imaginary - $hand_imaginary)}]
        return [expr {$distance <= $tolerance * hypot($hand_real, $hand_imaginary)}]
    }

    # The solution of a flat vector, one {real imaginary} per entry, each
    # against its hand value
    proc compare {solution hands} {
        set result {}
        foreach {real imaginary} $solution hand $hands {
            lappend result [near [list $real $imaginary] $hand]
        }
        return $result
    }

    proc failure {script} {
        set failed [catch {uplevel 1 $script} message options]
        return [list $failed [dict get $options -errorcode] $message]
    }

    # Complex entry of row and column, counted from 0, of a flat n x n matrix
    proc entry {matrix n row column} {
        set at [expr {2 * ($row * $n + $column)}]
        return [lrange $matrix $at $at+1]
    }

    proc product {a b} {
        lassign $a ar ai
        lassign $b br bi
        return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
    }

    # SOLVER
    # A = [1+j 2; j 3-j] and x = [1; j] give A x = [1+j+2j; j+3j+1] = [1+3j; 1+4j]
    test network-1.1 {a 2 x 2 complex system solved by hand} -body {
        set matrix {1.0 1.0  2.0 0.0
                    0.0 1.0  3.0 -1.0}
        compare [dilvec::network::solve 2 $matrix {1.0 3.0 1.0 4.0}] {{1.0 0.0} {0.0 1.0}}
    } -result {1 1}

    # A = [0 1 j; 2 0 1; j 1 0] has no pivot in its first row. x = [1; -j; 2]
    # gives A x = [-j+2j; 2+2; j-j] = [j; 4; 0].
    test network-1.2 {a 3 x 3 system that needs a row swap for its first pivot} -body {
        set matrix {0.0 0.0  1.0 0.0  0.0 1.0
                    2.0 0.0  0.0 0.0  1.0 0.0
                    0.0 1.0  1.0 0.0  0.0 0.0}
        compare [dilvec::network::solve 3 $matrix {0.0 1.0 4.0 0.0 0.0 0.0}] {{1.0 0.0} {0.0 -1.0} {2.0 0.0}}
    } -result {1 1 1}

    test network-1.3 {the hand answer rejects a swapped pair of unknowns} -body {
        set matrix {0.0 0.0  1.0 0.0  0.0 1.0
                    2.0 0.0  0.0 0.0  1.0 0.0
                    0.0 1.0  1.0 0.0  0.0 0.0}
        compare [dilvec::network::solve 3 $matrix {0.0 1.0 4.0 0.0 0.0 0.0}] {{0.0 -1.0} {1.0 0.0} {2.0 0.0}}
    } -result {0 0 1}

    # The second row is twice the first, so elimination leaves a zero pivot
    test network-1.4 {a singular matrix is an error} -body {
        failure {dilvec::network::solve 2 {1.0 0.0 2.0 0.0 2.0 0.0 4.0 0.0} {1.0 0.0 1.0 0.0}}
    } -result {1 DILVEC {singular network matrix at row 1}}

    test network-1.5 {an all-zero matrix is an error at its first row} -body {
        failure {dilvec::network::solve 2 [dilvec::network::zeros 4] {1.0 0.0 1.0 0.0}}
    } -result {1 DILVEC {singular network matrix at row 0}}

    # NODAL NETWORK
    # 1 V behind 50 ohm drives 50 ohm in series with a capacitor of -j 100 ohm
    # at 1 Grad/s: v(out) = -100j/(100 - 100j) = (1 - j)/2 and
    # v(in) = (50 - 100j)/(100 - 100j) = (3 - j)/4.
    proc divider {} {
        set network [dilvec::network::create {in out}]
        dilvec::network::resistor network in gnd 50.0
        dilvec::network::inject network in {0.02 0.0}
        dilvec::network::resistor network in out 50.0
        dilvec::network::capacitor network out gnd 10e-12 1e9
        return $network
    }

    test network-2.1 {RC divider from a source behind 50 ohm} -body {
        set voltages [dilvec::network::voltages [divider]]
        list [near [dict get $voltages out] {0.5 -0.5}] [near [dict get $voltages in] {0.75 -0.25}]
    } -result {1 1}

    test network-2.2 {the hand answer rejects the capacitor's reactance halved} -body {
        set network [dilvec::network::create {in out}]
        dilvec::network::resistor network in gnd 50.0
        dilvec::network::inject network in {0.02 0.0}
        dilvec::network::resistor network in out 50.0
        dilvec::network::capacitor network out gnd 20e-12 1e9
        near [dict get [dilvec::network::voltages $network] out] {0.5 -0.5} 0.01
    } -result 0

    # 1 A into a series 100 ohm and 10 pF (-j 100 ohm at 1 Grad/s), and into
    # a series 100 ohm and 100 nH (+j 100 ohm)
    test network-2.3 {series RC and series RL to ground} -body {
        set network [dilvec::network::create {c l}]
        dilvec::network::series_rc network c gnd 100.0 10e-12 1e9
        dilvec::network::series_rl network l gnd 100.0 100e-9 1e9
        dilvec::network::inject network c {1.0 0.0}
        dilvec::network::inject network l {1.0 0.0}
        set voltages [dilvec::network::voltages $network]
        list [near [dict get $voltages c] {100.0 -100.0}] [near [dict get $voltages l] {100.0 100.0}]
    } -result {1 1}

    test network-2.4 {an element on an unknown node is an error} -body {
        set network [dilvec::network::create {in out}]
        failure {dilvec::network::resistor network in middle 50.0}
    } -result {1 DILVEC {network has no node 'middle'}}

    test network-2.5 {gnd among the nodes is an error} -body {
        failure {dilvec::network::create {in gnd}}
    } -result {1 DILVEC {network node 'gnd' is the reference or given twice}}

    test network-2.6 {a node given twice is an error} -body {
        failure {dilvec::network::create {in out in}}
    } -result {1 DILVEC {network node 'in' is the reference or given twice}}

    # REDUCTION TO THE PORTS
    # A tee: 100 ohm from each port p1, p2 to m, 200 ohm from m to ground,
    # and m to x to ground through 100 ohm each, with 1 mA into m. The inner
    # nodes load m with 100 ohm, so G = 0.01 S on each of its three branches:
    # Y11 = 0.01 - 0.01^2/0.03 = 1/150, Y12 = -1/300, v(m) = (v1 + v2 + 0.1)/3
    # and v(m) - v(x) = v(m)/2, so b = 1/6 on each port and a = 1/60 V. The
    # source leaves J = 0.01 x 1/30 = 1/3000 A at each port.
    proc tee {} {
        set network [dilvec::network::create {p1 m x p2}]
        dilvec::network::resistor network p1 m 100.0
        dilvec::network::resistor network p2 m 100.0
        dilvec::network::resistor network m gnd 200.0
        dilvec::network::resistor network m x 100.0
        dilvec::network::resistor network x gnd 100.0
        dilvec::network::inject network m {1e-3 0.0}
        return $network
    }

    test network-3.1 {reduced tee by hand} -body {
        set reduced [dilvec::network::reduce [tee] {p1 p2} m x]
        set matrix [dict get $reduced matrix]
        list [dict get $reduced n] [dict get $reduced ports] \
            [near [entry $matrix 2 0 0] [list [expr {1.0 / 150}] 0.0]] \
            [near [entry $matrix 2 0 1] [list [expr {-1.0 / 300}] 0.0]] \
            [near [entry $matrix 2 1 0] [list [expr {-1.0 / 300}] 0.0]] \
            [near [entry $matrix 2 1 1] [list [expr {1.0 / 150}] 0.0]] \
            {*}[compare [dict get $reduced currents] [list [list [expr {1.0 / 3000}] 0.0] [list [expr {1.0 / 3000}] 0.0]]] \
            [near [dict get $reduced a] [list [expr {1.0 / 60}] 0.0]] \
            {*}[compare [dict get $reduced b] [list [list [expr {1.0 / 6}] 0.0] [list [expr {1.0 / 6}] 0.0]]]
    } -result {2 {p1 p2} 1 1 1 1 1 1 1 1 1}

    # A complex ladder between a source and two ports, with the output across
    # two inner nodes, and a load on the ports
    proc ladder {} {
        set omega [expr {2.0 * acos(-1.0) * 60e9}]
        set network [dilvec::network::create {s a b p1 p2 c d}]
        dilvec::network::resistor network s gnd 50.0
        dilvec::network::inject network s {0.02 0.0}
        dilvec::network::series_rc network s a 5.0 150e-15 $omega
        dilvec::network::resistor network a b 100.0
        dilvec::network::capacitor network b gnd 25e-15 $omega
        dilvec::network::capacitor network a p1 25e-15 $omega
        dilvec::network::resistor network b p2 100.0
        dilvec::network::resistor network p1 gnd 100.0
        dilvec::network::series_rl network p1 c 3.0 100e-12 $omega
        dilvec::network::capacitor network c d 30e-15 $omega
        dilvec::network::resistor network d p2 200.0
        dilvec::network::resistor network d gnd 300.0
        dilvec::network::capacitor network c gnd 10e-15 $omega
        return [list $network $omega]
    }

    # Load on the ports: 40 fF from each port to ground and 500 ohm between
    # them, as a flat 2 x 2 admittance
    proc load {omega} {
        set b [expr {$omega * 40e-15}]
        return [list 0.002 $b -0.002 0.0 -0.002 0.0 0.002 $b]
    }

    # Output a + b v with v from (Y + load) v = J
    proc reduced_output {reduced load} {
        set matrix [dict get $reduced matrix]
        set at 0
        foreach value $load {
            lset matrix $at [expr {[lindex $matrix $at] + $value}]
            incr at
        }
        set ports [dilvec::network::solve [dict get $reduced n] $matrix [dict get $reduced currents]]
        set output [dict get $reduced a]
        foreach {br bi} [dict get $reduced b] {vr vi} $ports {
            set output [dilvec::vector::add $output [product [list $br $bi] [list $vr $vi]]]
        }
        return $output
    }

    # The same load as elements of the whole network, which is then solved whole
    proc full_output {network omega} {
        dilvec::network::capacitor network p1 gnd 40e-15 $omega
        dilvec::network::capacitor network p2 gnd 40e-15 $omega
        dilvec::network::resistor network p1 p2 500.0
        set voltages [dilvec::network::voltages $network]
        return [dilvec::vector::subtract [dict get $voltages c] [dict get $voltages d]]
    }

    test network-3.2 {the reduced ladder with a load gives the output of the whole ladder} -body {
        lassign [ladder] network omega
        set reduced [dilvec::network::reduce $network {p1 p2} c d]
        set whole [full_output $network $omega]
        list [near [reduced_output $reduced [load $omega]] $whole 1e-9] \
            [expr {[dilvec::vector::magnitude $whole] > 1e-3}]
    } -result {1 1}

    test network-3.3 {the two ways differ when the load is left off the reduced network} -body {
        lassign [ladder] network omega
        set reduced [dilvec::network::reduce $network {p1 p2} c d]
        near [reduced_output $reduced [dilvec::network::zeros 4]] [full_output $network $omega] 0.01
    } -result 0

    test network-3.4 {a port that is not a node is an error} -body {
        failure {dilvec::network::reduce [tee] {p1 p3} m x}
    } -result {1 DILVEC {network has no node 'p3'}}

    test network-3.5 {an output node that is a port is an error} -body {
        failure {dilvec::network::reduce [tee] {p1 p2} m p2}
    } -result {1 DILVEC {output node 'p2' is a port or the reference}}

    test network-3.6 {an unknown output node is an error} -body {
        failure {dilvec::network::reduce [tee] {p1 p2} y x}
    } -result {1 DILVEC {network has no node 'y'}}
}
namespace delete ::network_test
