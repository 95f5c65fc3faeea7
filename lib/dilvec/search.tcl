namespace eval dilvec::search {
    # A state is chosen among the code pairs whose amplitude lies within
    # window_db of the common radius.
    variable window_db 0.5

    # A state reaches an amplitude when a code pair of that amplitude lies
    # within reach_deg of its angle. On the 6-bit grid a full-scale pair lies
    # within about 0.7 deg of every state.
    variable reach_deg 1.0
}

# CODE SEARCH
# candidates is a dict of label and complex gain {real imaginary}. State k
# asks for the angle of state 0 plus k times 360/states, and state 0 asks for
# the angle of the reference candidate. Returns the common radius and, for
# each state, its label, the angle error and the level against the radius.
proc dilvec::search::choose {candidates states reference} {
    variable window_db
    variable reach_deg
    if {![dict exists $candidates $reference]} {
        dilvec::fail "the reference code pair $reference is not among the candidates"
    }
    set labels [lsort -dictionary [dict keys $candidates]]
    set magnitudes {}
    set phases {}
    foreach label $labels {
        set gain [dict get $candidates $label]
        lappend magnitudes [dilvec::vector::magnitude $gain]
        lappend phases [dilvec::vector::phase_deg $gain]
    }
    set step [expr {360.0 / $states}]
    set origin [dilvec::vector::phase_deg [dict get $candidates $reference]]

    # Common radius: the largest amplitude that every state reaches
    set radius Inf
    for {set k 0} {$k < $states} {incr k} {
        set target [expr {$origin + $k * $step}]
        set reach 0.0
        foreach magnitude $magnitudes phase $phases {
            if {abs([Error $phase $target]) <= $reach_deg && $magnitude > $reach} {
                set reach $magnitude
            }
        }
        if {$reach == 0.0} {
            dilvec::fail [format "state %d at %.2f deg: no code pair lies within %g deg of its angle" \
                $k [expr {$k * $step}] $reach_deg]
        }
        set radius [expr {min($radius, $reach)}]
    }

    # Candidates within the window of the radius
    set window {}
    foreach label $labels magnitude $magnitudes phase $phases {
        set level [expr {20.0 * log10($magnitude / $radius)}]
        if {abs($level) <= $window_db} {
            lappend window $label $level $phase
        }
    }

    # State 0 sets the angle that the others follow
    set chosen [list [Best $window $origin 0 [expr {$step / 2.0}]]]
    set origin [lindex $chosen 0 3]
    for {set k 1} {$k < $states} {incr k} {
        lappend chosen [Best $window [expr {$origin + $k * $step}] $k [expr {$step / 2.0}]]
    }
    set result {}
    foreach entry $chosen {
        lassign $entry label error level phase
        lappend result [dict create label $label error_deg $error level_db $level phase_deg $phase]
    }
    return [dict create radius $radius states $result]
}

# Wrapped angle error of a phase against a target
proc dilvec::search::Error {phase target} {
    return [dilvec::vector::wrap_deg [expr {$phase - $target}]]
}

# The candidate with the smallest angle error, then the smallest level, then
# the first label in dictionary order. Its error must stay within limit, half
# a step, which leaves state 0 free to settle beside the reference.
proc dilvec::search::Best {window target state limit} {
    variable window_db
    set best {}
    foreach {label level phase} $window {
        set error [Error $phase $target]
        if {$best eq ""} {
            set best [list $label $error $level $phase]
            continue
        }
        lassign $best - best_error best_level
        if {abs($error) < abs($best_error) || (abs($error) == abs($best_error) && abs($level) < abs($best_level))} {
            set best [list $label $error $level $phase]
        }
    }
    if {$best eq "" || abs([lindex $best 1]) > $limit} {
        dilvec::fail "state $state: no code pair lies within $window_db dB of the common radius and $limit deg of its angle"
    }
    return $best
}
