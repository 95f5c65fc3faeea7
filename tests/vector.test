namespace eval vector_test {
    namespace import ::tcltest::*

    proc near {value hand {tolerance 1e-9}} {
        return [expr {abs($value - $hand) <= $tolerance}]
    }

    # STATES AND WEIGHTS
    test vector-1.1 {32 states in steps of 11.25 deg} -body {
        set angles [dilvec::vector::angles 32]
        list [llength $angles] [lindex $angles 0] [lindex $angles 1] [lindex $angles 16] [lindex $angles end]
    } -result {32 0.0 11.25 180.0 348.75}

    test vector-1.2 {weights of a few states} -body {
        set weights [dilvec::vector::weights 32]
        # cos and sin of 0, 11.25, 45, 90 and 180 deg
        lmap {k cosine sine} {0 1.0 0.0  1 0.98078528040 0.19509032202  4 0.70710678119 0.70710678119
                             8 0.0 1.0  16 -1.0 0.0} {
            lassign [lindex $weights $k] i q
            expr {[near $i $cosine 1e-10] && [near $q $sine 1e-10]}
        }
    } -result {1 1 1 1 1}

    test vector-1.3 {every weight pair has unit magnitude} -body {
        lsort -unique [lmap pair [dilvec::vector::weights 32] {
            near [dilvec::vector::magnitude $pair] 1.0 1e-12
        }]
    } -result 1

    # WRAPPED PHASE DIFFERENCE
    test vector-2.1 {across the cut, prediction above ngspice} -body {
        set difference [dilvec::vector::phase_difference 179.4 -179.6]
        list [near $difference -1.0] [near [expr {abs($difference)}] 1.0]
    } -result {1 1}

    test vector-2.2 {across the cut, the other order} -body {
        set difference [dilvec::vector::phase_difference -179.6 179.4]
        list [near $difference 1.0] [near [expr {abs($difference)}] 1.0]
    } -result {1 1}

    test vector-2.3 {exactly 180 and -180 both map to 180} -body {
        list [dilvec::vector::wrap_deg 180.0] [dilvec::vector::wrap_deg -180.0] \
            [dilvec::vector::phase_difference 90.0 -90.0] [dilvec::vector::phase_difference -90.0 90.0]
    } -result {180.0 180.0 180.0 180.0}

    test vector-2.4 {whole turns are removed} -body {
        list [dilvec::vector::wrap_deg 540.0] [dilvec::vector::wrap_deg -540.0] \
            [dilvec::vector::wrap_deg 721.0] [dilvec::vector::wrap_deg -181.0]
    } -result {180.0 180.0 1.0 179.0}

    test vector-2.5 {a difference away from the cut is left alone} -body {
        dilvec::vector::phase_difference 10.5 12.0
    } -result -1.5

    # COMPLEX NODAL SOLVER
    # 1 A into a node with 2 S to ground and 1 S to a second node,
    # which has j 1 S to ground: v1 = 1/(3 - 1/(1 + j)) = 1/(2.5 + 0.5j) = (5 - j)/13
    test vector-3.1 {two complex nodes} -body {
        set matrix {{{3.0 0.0} {-1.0 0.0}} {{-1.0 0.0} {1.0 1.0}}}
        lassign [lindex [dilvec::vector::solve $matrix {{1.0 0.0} {0.0 0.0}}] 0] real imaginary
        list [near $real [expr {5.0 / 13.0}] 1e-12] [near $imaginary [expr {-1.0 / 13.0}] 1e-12]
    } -result {1 1}
}
namespace delete vector_test
