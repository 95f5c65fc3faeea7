namespace eval ::search_test {
    namespace import ::tcltest::*

    # HELPERS

    # A complex gain of the given magnitude at the given angle in degrees
    proc polar {magnitude angle} {
        set radians [expr {$angle * acos(-1.0) / 180.0}]
        return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }

    # Candidates from label, magnitude and angle triples, in the order given
    proc grid {args} {
        set candidates [dict create]
        foreach {label magnitude angle} $args {
            dict set candidates $label [polar $magnitude $angle]
        }
        return $candidates
    }

    # The same candidates with the dict in reverse order
    proc reversed {candidates} {
        set result [dict create]
        foreach label [lreverse [dict keys $candidates]] {
            dict set result $label [dict get $candidates $label]
        }
        return $result
    }

    # The radius and, for each state, its label, angle error and level
    proc summary {search} {
        set result [list [format %.4f [dict get $search radius]]]
        foreach state [dict get $search states] {
            lappend result [list [dict get $state label] [format %.3f [dict get $state error_deg]] \
                [format %.3f [dict get $state level_db]]]
        }
        return $result
    }

    proc labels {search} {
        lmap state [dict get $search states] {dict get $state label}
    }

    # States 0, 2 and 3 of four, each with one candidate of magnitude 1 on its
    # angle, and state 1 with the candidates given
    proc around {args} {
        return [dict merge [grid ref 1.0 0.0 two 1.0 180.0 three 1.0 270.0] [dict create {*}$args]]
    }

    # A HAND GRID OF FOUR STATES
    # Reaches 1.00, 1.05, 1.02 and 0.97, so the radius is 0.97 from state 3.
    # Levels against it: ref 0.265, a 0.688 (outside), b 0.089, c -0.181,
    # d 0.437, e 0.000, f -0.366 dB.
    # State 1 takes b (a is outside the window), state 2 c (0.4 deg against
    # 0.7) and state 3 f (0.1 deg against 0.3).
    test search-1.1 {radius, labels, angle errors and levels of a hand grid} -body {
        summary [dilvec::search::choose [grid ref 1.00 0.0 a 1.05 90.1 b 0.98 89.8 \
            c 0.95 179.6 d 1.02 -179.3 e 0.97 -90.3 f 0.93 -89.9] 4 ref]
    } -result {0.9700 {ref 0.000 0.265} {b -0.200 0.089} {c -0.400 -0.181} {f 0.100 -0.366}}

    test search-1.2 {the hand grid with its dict reversed gives the same answer} -body {
        summary [dilvec::search::choose [reversed [grid ref 1.00 0.0 a 1.05 90.1 b 0.98 89.8 \
            c 0.95 179.6 d 1.02 -179.3 e 0.97 -90.3 f 0.93 -89.9]] 4 ref]
    } -result {0.9700 {ref 0.000 0.265} {b -0.200 0.089} {c -0.400 -0.181} {f 0.100 -0.366}}

    # SMALLEST ANGLE ERROR
    # q lies 0.2 deg off state 1 and p 0.3 deg off, in both dict orders and
    # with the labels swapped
    test search-2.1 {the smaller angle error wins in either order of the candidates} -body {
        set first [around p [polar 1.0 90.3] q [polar 1.0 89.8]]
        set second [around q [polar 1.0 89.8] p [polar 1.0 90.3]]
        set third [around p [polar 1.0 89.8] q [polar 1.0 90.3]]
        set fourth [around q [polar 1.0 90.3] p [polar 1.0 89.8]]
        lmap candidates [list $first $second $third $fourth] {
            lindex [labels [dilvec::search::choose $candidates 4 ref]] 1
        }
    } -result {q q p p}

    # Both lie exactly on 90 deg. p is 0.2 dB above the radius and q 0.3 dB
    # below, so the smaller magnitude of the level wins, not the lower level.
    test search-2.2 {a tie in angle error goes to the smaller level} -body {
        set above {0.0 1.023292992280754}
        set below {0.0 0.9660508789898133}
        set first [around p $above q $below]
        set second [around q $below p $above]
        set third [around p $below q $above]
        set fourth [around q $above p $below]
        lmap candidates [list $first $second $third $fourth] {
            set state [lindex [dict get [dilvec::search::choose $candidates 4 ref] states] 1]
            list [dict get $state label] [format %.3f [dict get $state level_db]]
        }
    } -result {{p 0.200} {p 0.200} {q 0.200} {q 0.200}}

    # Equal gains under two labels go to the first in dictionary order, where
    # 9 comes before 10
    test search-2.3 {a full tie goes to the first label in dictionary order} -body {
        set first [around 9,0 {0.0 1.0} 10,0 {0.0 1.0}]
        set second [around 10,0 {0.0 1.0} 9,0 {0.0 1.0}]
        list [lindex [labels [dilvec::search::choose $first 4 ref]] 1] \
            [lindex [labels [dilvec::search::choose $second 4 ref]] 1]
    } -result {9,0 9,0}

    # WINDOW OF 0.5 DB ABOUT THE RADIUS
    # The radius is 1 from states 0, 2 and 3. near lies on 90 deg, off 0.5 deg
    # from it at the radius.
    test search-3.1 {a candidate 0.51 dB off the radius is not chosen, one 0.49 dB off is} -body {
        lmap level {0.51 0.49 -0.51 -0.49} {
            set candidates [around near [polar [expr {10.0 ** ($level / 20.0)}] 90.0] off [polar 1.0 90.5]]
            set search [dilvec::search::choose $candidates 4 ref]
            list $level [format %.4f [dict get $search radius]] [lindex [labels $search] 1]
        }
    } -result {{0.51 1.0000 off} {0.49 1.0000 near} {-0.51 1.0000 off} {-0.49 1.0000 near}}

    test search-3.2 {a state with no candidate in the window fails} -body {
        dilvec::search::choose [grid ref 1.0 0.0 one 1.0 90.0 two 0.9 180.0 three 1.0 270.0 loud 1.2 180.5] 4 ref
    } -returnCodes error -errorCode DILVEC -result {state 2: no code pair lies within 0.5 dB of the common radius and 45.0 deg of its angle}

    # State 0 may settle up to half a step (45 deg of four states) away from the
    # reference, whose own amplitude lies outside the window. The radius is 1
    # from s1, the only pair that reaches state 1 at the reference's angles.
    test search-3.3 {state 0 settles 44.9 deg off the reference, 45.1 deg fails} -body {
        set base [grid ref 2.0 0.0 s1 1.0 90.0 big2 2.0 180.0 big3 2.0 270.0]
        set inside [dict merge $base [grid zero 1.0 44.9 one 1.0 134.9 two 1.0 224.9 three 1.0 314.9]]
        set past [dict merge $base [grid zero 1.0 45.1 one 1.0 135.1 two 1.0 225.1]]
        set search [dilvec::search::choose $inside 4 ref]
        list [labels $search] [format %.3f [dict get [lindex [dict get $search states] 0] error_deg]] \
            [catch {dilvec::search::choose $past 4 ref} message] $message
    } -result {{zero one two three} 44.900 1 {state 0: no code pair lies within 0.5 dB of the common radius and 45.0 deg of its angle}}

    # RADIUS
    # The smallest reach is 0.95, at state 0, 1 or 3. The lowest state also
    # has a candidate of 0.90 within reach, which must not lower the radius.
    test search-4.1 {the radius is the smallest reach, wherever that state lies} -body {
        lmap low {0 1 3} {
            set magnitudes [lrepeat 4 1.0]
            lset magnitudes $low 0.95
            set candidates [dict create]
            foreach k {0 1 2 3} magnitude $magnitudes {
                dict set candidates s$k [polar $magnitude [expr {90.0 * $k}]]
                dict set candidates t$k [polar 0.90 [expr {90.0 * $k + 0.5}]]
            }
            set forward [dilvec::search::choose $candidates 4 s0]
            set backward [dilvec::search::choose [reversed $candidates] 4 s0]
            list [format %.4f [dict get $forward radius]] [format %.4f [dict get $backward radius]]
        }
    } -result {{0.9500 0.9500} {0.9500 0.9500} {0.9500 0.9500}}

    # State 1 has 0.95 on its angle and 1.0 just past or just inside the reach
    test search-4.2 {a candidate 1.01 deg off its state does not reach it, one 0.99 deg off does} -body {
        lmap offset {1.01 0.99 -1.01 -0.99} {
            set candidates [around low [polar 0.95 90.0] high [polar 1.0 [expr {90.0 + $offset}]]]
            list $offset [format %.4f [dict get [dilvec::search::choose $candidates 4 ref] radius]]
        }
    } -result {{1.01 0.9500} {0.99 1.0000} {-1.01 0.9500} {-0.99 1.0000}}

    # FAILURES
    test search-5.1 {a state that no code pair reaches within 1 deg fails} -body {
        dilvec::search::choose [grid ref 1.0 0.0 one 1.0 90.0 two 1.0 178.9 three 1.0 270.0] 4 ref
    } -returnCodes error -errorCode DILVEC \
      -result {state 2 at 180.00 deg: no code pair lies within 1 deg of its angle}

    test search-5.2 {a reference that is not among the candidates fails} -body {
        dilvec::search::choose [grid ref 1.0 0.0 one 1.0 90.0 two 1.0 180.0 three 1.0 270.0] 4 63,0
    } -returnCodes error -errorCode DILVEC \
      -result {the reference code pair 63,0 is not among the candidates}

    test search-5.3 {no candidates at all fails} -body {
        dilvec::search::choose {} 4 63,0
    } -returnCodes error -errorCode DILVEC \
      -result {the reference code pair 63,0 is not among the candidates}

    test search-5.4 {a candidate gain that is not a complex number fails} -body {
        dilvec::search::choose [dict merge [grid ref 1.0 0.0 one 1.0 90.0 two 1.0 180.0 three 1.0 270.0] \
            {garbled {0.5 x}}] 4 ref
    } -returnCodes error -match glob -result *

    # ORIGIN
    # ref (1.2) lies outside the window of the radius 1, so state 0 takes z at
    # 0.6 deg, and the others follow it: state 1 then takes v at 90.5 deg
    # (0.1 off 90.6) rather than u on 90 deg (0.6 off).
    test search-6.1 {the phase chosen for state 0 is the origin of the other states} -body {
        summary [dilvec::search::choose [grid ref 1.2 0.0 z 1.0 0.6 u 1.0 90.0 v 1.0 90.5 \
            w 1.0 180.3 x 1.0 -89.2] 4 ref]
    } -result {1.0000 {z 0.600 0.000} {v -0.100 0.000} {w -0.300 0.000} {x 0.200 0.000}}
}
namespace delete ::search_test
