namespace eval ::pair_test {
    namespace import ::tcltest::*

    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests pair]
    variable ports {b1 b2 c1 c2}

    # TOLERANCES
    # The hybrid-pi leaves out the VBIC terms beyond rb, re, rc and the
    # junction capacitances. At tt it came within 0.4 % of ngspice in |y21|
    # and 0.2 % in the imaginary part of y11 from code 1 to code 63.
    variable y21_tolerance 0.10
    variable y11_tolerance 0.15

    # HELPERS

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc failure {script} {
        set failed [catch {uplevel 1 $script} message options]
        return [list $failed [dict get $options -errorcode] $message]
    }

    # A copy of the good case with lines changed by regsub
    proc variant {pattern replacement} {
        variable cases
        set text [regsub -all -line $pattern [slurp [file join $cases pair_good.txt]] $replacement]
        return [makeFile $text pair_variant.txt]
    }

    # A design with the project's targets and a 2-bit DAC, so that the case
    # files with 4 codes match it
    proc two_bit_design {args} {
        set design [dilvec::design::load [dilvec::design::default_path $::root]]
        return [dict merge $design [dict create dac_bits 2] $args]
    }

    # A project root under build/tests/pair with the design and limits files
    # and its own sizing, so that the run does not hang on the main build
    proc project {} {
        variable scratch
        variable project
        if {[info exists project]} {
            return $project
        }
        set folder [file join $scratch project]
        file delete -force $folder
        file mkdir [file join $folder design] [file join $folder signoff]
        file copy [dilvec::design::default_path $::root] [file join $folder design]
        file copy [dilvec::size::limits_path $::root] [file join $folder signoff]
        dilvec::size::run $folder
        set project $folder
        return $project
    }

    # The real characterisation at tt, run once
    proc characterised {} {
        variable scratch
        variable characterised
        if {![info exists characterised]} {
            set path [dilvec::pair::run [project] --corner tt --out [file join $scratch tt]]
            set characterised [dilvec::pair::read $path]
        }
        return $characterised
    }

    # Complex entry of row i and column j, counted from 1
    proc entry {numbers i j} {
        set index [expr {2 * (4 * ($i - 1) + $j - 1)}]
        return [lrange $numbers $index $index+1]
    }

    # Differential-mode input admittance and transfer admittance of the
    # four-port, with the inputs on ports a and b and the outputs on c and d:
    # (Yaa - Yab - Yba + Ybb)/2 and (Yca - Ycb - Yda + Ydb)/2
    proc differential {numbers a b c d} {
        set result {}
        foreach {first second} [list $a $b $c $d] {
            set plus [dilvec::vector::add [entry $numbers $first $a] [entry $numbers $second $b]]
            set minus [dilvec::vector::add [entry $numbers $first $b] [entry $numbers $second $a]]
            lappend result [dilvec::vector::scale [dilvec::vector::subtract $plus $minus] 0.5]
        }
        return $result
    }

    # The 32 numbers of one code at the frequency nearest hz
    proc point {table code hz} {
        set best 0
        set index 0
        foreach frequency [dict get $table frequencies] {
            if {abs($frequency - $hz) < abs([lindex [dict get $table frequencies] $best] - $hz)} {
                set best $index
            }
            incr index
        }
        return [lindex [dict get $table matrix $code] $best]
    }

    # y11 and y21 of one device from dilvec's hybrid-pi, as dilvec size
    # takes them, at the table's corner and the tail of one code
    proc hybrid_pi {code hz} {
        set design [dilvec::design::load [dilvec::design::default_path [project]]]
        set sizing [dilvec::size::load [project]]
        set limits [dilvec::kit::limits [dilvec::size::limits_path [project]]]
        set corner [dilvec::kit::corner $limits tt]
        set models [dilvec::size::models [dilvec::kit::root] $corner]
        set temp [dict get $corner temp]
        set device [dilvec::hbt::device [dict get $models card] [dict get $models multipliers] \
            [dict get $sizing vga.nx] $temp]
        set tail [dilvec::pair::tail $code [dilvec::pair::code_count $design] [dict get $sizing vga.tail.full_ma]]
        set on [dilvec::hbt::operating_point $device [expr {$tail / 2.0}] $temp \
            [dict get $design base_bias_v] [dict get $corner vdd]]
        lassign [dilvec::hbt::two_port $on [expr {2.0 * acos(-1.0) * $hz}]] y11 y12 y21 y22
        return [list $y11 $y21]
    }

    # Empty when the four-port read on the given port order agrees with the
    # hybrid-pi, else one line for each figure that does not
    proc misses {numbers y11 y21 order} {
        variable y21_tolerance
        variable y11_tolerance
        lassign [differential $numbers {*}$order] input transfer
        set lines {}
        set simulated [dilvec::vector::magnitude $transfer]
        set model [dilvec::vector::magnitude $y21]
        if {abs($model - $simulated) > $y21_tolerance * $simulated} {
            lappend lines [format "|y21| mS: hybrid-pi %.5g, ngspice %.5g" [expr {1e3 * $model}] [expr {1e3 * $simulated}]]
        }
        set simulated [lindex $input 1]
        set model [lindex $y11 1]
        if {abs($model - $simulated) > $y11_tolerance * abs($simulated)} {
            lappend lines [format "im(y11) mS: hybrid-pi %.5g, ngspice %.5g" [expr {1e3 * $model}] [expr {1e3 * $simulated}]]
        }
        return $lines
    }

    # READER
    test pair-1.1 {a good file reads back with its header and the numbers of one code and frequency} -body {
        set table [dilvec::pair::read [file join $cases pair_good.txt]]
        set numbers [lindex [dict get $table matrix 2] 1]
        list [dict get $table corner] [dict get $table nx] [dict get $table emitter_ff] \
            [dict get $table tail_full_ma] [dict get $table ports] [dict get $table frequencies] \
            [dict get $table codes] [llength [dict get $table matrix 3]] [llength $numbers] \
            [lrange $numbers 0 1] [lrange $numbers 30 31]
    } -result {tt 2 40.0 4.0 {b1 b2 c1 c2} {57000000000.0 64000000000.0} 4 2 32 {21.01 -0.02102} {21.31 -0.02132}}

    test pair-1.2 {a code without its points names the first missing code and frequency} -body {
        dilvec::pair::read [file join $cases pair_missing_code.txt]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_missing_code.txt: no point for code 1 at 5.7e+10 Hz}

    test pair-1.3 {a frequency without its point at one code} -body {
        dilvec::pair::read [file join $cases pair_missing_frequency.txt]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_missing_frequency.txt: no point for code 2 at 6.4e+10 Hz}

    test pair-1.4 {a line that does not parse names the file and the line} -body {
        dilvec::pair::read [file join $cases pair_unparsed.txt]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_unparsed.txt line 11: cannot read 'Reference value :  5.70000e+10'}

    test pair-1.5 {a missing file} -body {
        dilvec::pair::read [file join $cases pair_absent.txt]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_absent.txt: characterisation file not found}

    test pair-1.6 {a missing header key} -body {
        dilvec::pair::read [variant {^emitter_ff .*\n} {}]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt: no emitter_ff line}

    test pair-1.7 {a repeated header key} -body {
        dilvec::pair::read [variant {^codes 4$} "codes 4\ncodes 4"]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 8: codes is given twice}

    test pair-1.8 {an unknown key} -body {
        dilvec::pair::read [variant {^nx 2$} {emitters 2}]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 2: cannot read 'emitters 2', emitters is not a known key}

    test pair-1.9 {a point with one number too few} -body {
        dilvec::pair::read [variant {^(point 1 6.4e\+10 .*) \S+$} {\1}]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 11: a point needs a code, a frequency and 32 numbers, got 33 entries}

    test pair-1.10 {a point with a non-number} -body {
        dilvec::pair::read [variant {^(point 3 5.7e\+10 \S+) \S+} {\1 nan}]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 14: 'nan' is not a number}

    test pair-1.11 {a code outside the count} -body {
        dilvec::pair::read [variant {^point 3 6.4e\+10 } {point 4 6.4e+10 }]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 15: code 4 lies outside 0 to 3}

    test pair-1.12 {a frequency not in the header} -body {
        dilvec::pair::read [variant {^point 0 6.4e\+10 } {point 0 6.4001e+10 }]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 9: frequency 6.4001e+10 Hz is not in frequencies_hz}

    test pair-1.13 {a frequency within the relative tolerance of 1e-9 is accepted} -body {
        set table [dilvec::pair::read [variant {^point 0 6.4e\+10 } {point 0 64000000010 }]]
        lrange [lindex [dict get $table matrix 0] 1] 0 1
    } -result {1.01 -0.00102}

    test pair-1.14 {a repeated point} -body {
        dilvec::pair::read [variant {^point 2 6.4e\+10 } {point 2 5.7e+10 }]
    } -returnCodes error -errorCode DILVEC \
      -match glob -result {*pair_variant.txt line 13: code 2 at 5.7e+10 Hz is given twice}

    # CHECK AGAINST THE DESIGN
    test pair-2.1 {a table on the design's codes and band passes} -body {
        set table [dilvec::pair::read [file join $cases pair_good.txt]]
        dilvec::pair::check $table [two_bit_design f_step_ghz 7.0]
    } -result {}

    test pair-2.2 {a table on another band fails} -body {
        set table [dilvec::pair::read [file join $cases pair_good.txt]]
        dilvec::pair::check $table [two_bit_design]
    } -returnCodes error -errorCode DILVEC \
      -result {the pair table of corner tt has 2 frequencies from 5.7e+10 to 6.4e+10 Hz, the design's band has 15 from 5.7e+10 to 6.4e+10 Hz}

    test pair-2.3 {a table with fewer codes than the design's DAC fails} -body {
        set table [dilvec::pair::read [file join $cases pair_good.txt]]
        dilvec::pair::check $table [dilvec::design::load [dilvec::design::default_path $::root]]
    } -returnCodes error -errorCode DILVEC \
      -result {the pair table of corner tt has 4 codes, the design's 6-bit DAC has 64}

    # COMMAND
    test pair-3.1 {the command needs a corner} -body {
        dilvec::pair::run $::root --out build/pair/somewhere
    } -returnCodes error -errorCode DILVEC \
      -result {usage: dilvec characterise --corner NAME ?--out DIR?}

    test pair-3.2 {an unknown corner} -body {
        dilvec::pair::run [project] --corner nominal
    } -returnCodes error -errorCode DILVEC -match glob -result {unknown corner 'nominal'*}

    test pair-3.3 {the real run at tt writes a full table on the design's codes and band} -body {
        set table [characterised]
        dilvec::pair::check $table [dilvec::design::load [dilvec::design::default_path $::root]]
        set deck [slurp [file join $scratch tt pair.sp]]
        list [dict get $table corner] [dict get $table nx] [dict get $table codes] \
            [llength [dict get $table frequencies]] [llength [dict get $table matrix 63]] \
            [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^Xpair_} $deck] \
            [file exists [file join $scratch tt .spiceinit]]
    } -result {tt 2 64 15 15 1 256 1}

    test pair-3.4 {the pair is symmetric: Y22 equals Y11 and Y43 equals Y34 at code 32} -body {
        set numbers [point [characterised] 32 60e9]
        set misses {}
        foreach {a b} {{1 1} {2 2} {3 4} {4 3} {3 1} {4 2} {1 3} {2 4}} {
            set first [entry $numbers {*}$a]
            set second [entry $numbers {*}$b]
            if {[dilvec::vector::magnitude [dilvec::vector::subtract $first $second]] \
                    > 1e-6 * [dilvec::vector::magnitude $first]} {
                lappend misses "Y[join $a {}] $first, Y[join $b {}] $second"
            }
        }
        set misses
    } -result {}

    # An empty kit makes ngspice fail on its first library, and no table may be left
    test pair-3.5 {an ngspice failure fails the command and leaves no table} -setup {
        project
        set saved $::env(PDK_ROOT)
        set kit [file join $scratch empty_kit]
        file delete -force $kit
        file mkdir [file join $kit ihp-sg13g2 libs.tech ngspice]
        file copy [file join $saved ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $kit ihp-sg13g2 libs.tech ngspice]
        set ::env(PDK_ROOT) $kit
    } -body {
        set out [file join $scratch failed]
        list [failure {dilvec::pair::run [project] --corner tt --out $out}] [file exists [file join $out pair.txt]]
    } -cleanup {
        set ::env(PDK_ROOT) $saved
    } -match glob -result {{1 DILVEC {ngspice failed at corner tt: * (see *failed/pair.log)}} 0}

    # AGAINST DILVEC'S HYBRID-PI AT CODE 32 AND 60 GHZ
    test pair-4.1 {differential y11 and transconductance of the four-port against the hybrid-pi} -body {
        lassign [hybrid_pi 32 60e9] y11 y21
        misses [point [characterised] 32 60e9] $y11 $y21 {1 2 3 4}
    } -result {}

    test pair-4.2 {a hybrid-pi of twice the transconductance is rejected} -body {
        lassign [hybrid_pi 32 60e9] y11 y21
        misses [point [characterised] 32 60e9] $y11 [dilvec::vector::scale $y21 2.0] {1 2 3 4}
    } -match glob -result {{|y21| mS: *}}

    test pair-4.3 {a hybrid-pi of twice the input capacitance is rejected} -body {
        lassign [hybrid_pi 32 60e9] y11 y21
        misses [point [characterised] 32 60e9] [dilvec::vector::scale $y11 2.0] $y21 {1 2 3 4}
    } -match glob -result {{im(y11) mS: *}}

    test pair-4.4 {the four-port read with base and collector ports swapped is rejected} -body {
        lassign [hybrid_pi 32 60e9] y11 y21
        llength [misses [point [characterised] 32 60e9] $y11 $y21 {3 4 1 2}]
    } -result 2
}
namespace delete ::pair_test
