#!/usr/bin/env tclsh

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require dilvec

configure -testdir $here -singleproc 1 {*}$argv
set ::env(PDK) ihp-sg13g2

# KNOWN MISSES
# A case listed in tests/misses is run and reported, but its failure does not fail the suite.
set misses {}
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set channel [open $missfile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set failed_names {}
proc ::tcltest::ReportFailure {name} {}
rename ::tcltest::test ::tcltest::test_plain
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_plain $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    }
}

# -file and -notfile choose among the test files, as tcltest's own runner does
foreach file [lsort [::tcltest::getMatchingFiles $here]] {
    source $file
}

set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)
set listed [llength [lmap name $failed_names {expr {$name in $misses ? $name : [continue]}}]]
set unlisted [lmap name $failed_names {expr {$name in $misses ? [continue] : $name}}]
set missing [lmap name $misses {expr {$name in $failed_names ? [continue] : $name}}]
cleanupTests

foreach name $failed_names {
    if {$name in $misses} {
        puts "listed miss: $name"
    }
}
foreach name $missing {
    puts "tests/misses names $name, which did not fail: remove it from the list"
}
puts "listed misses: $listed"
puts "$passed passed, [llength $unlisted] failed, $skipped skipped"
exit [expr {[llength $unlisted] > 0 || [llength $missing] > 0 || $total == 0}]
