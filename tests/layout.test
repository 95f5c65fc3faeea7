namespace eval ::layout_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable faults [file join $root tests faults]
    variable scratch [file join $root build tests layout]

    # HELPERS

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc spill {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # A folder for one case, with the layout scripts' sizing, an empty folder that
    # stands for the temp folder the build shares, and a stand-in KLayout in bin/.
    # The stand-in records the temp folder it was given, whether that folder was
    # empty and the script it was asked to run, then runs the real KLayout, or exits
    # with STANDIN_EXIT where that is set.
    proc project {name} {
        variable scratch
        variable cases
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir [file join $folder build] [file join $folder bin] [file join $folder shared]
        file copy [file join $cases polyphase_sizing.tcl] [file join $folder build sizing.tcl]

        set real [lindex [auto_execok klayout] 0]
        if {$real eq ""} {
            error "klayout is not installed"
        }
        set standin [file join $folder bin klayout]
        spill $standin [string map [list @REAL@ $real] {#!/bin/sh
: "${STANDIN_RECORD:?is not set}"
if [ ! -d "$TMPDIR" ]; then
    state=missing
elif [ -n "$(ls -A "$TMPDIR")" ]; then
    state=used
else
    state=empty
fi
script=
for argument in "$@"; do
    script=$argument
done
printf '%s\t%s\t%s\n' "$TMPDIR" "$state" "${script##*/}" >> "$STANDIN_RECORD"
if [ -n "$STANDIN_EXIT" ]; then
    exit "$STANDIN_EXIT"
fi
exec @REAL@ "$@"
}]
        file attributes $standin -permissions 0755
        return $folder
    }

    # Run one layout script with Magic in the case's folder, the stand-in first on
    # PATH and the shared folder as TMPDIR. Returns Magic's exit and whether the GDS
    # was written.
    proc step {folder cell {layout ""}} {
        variable root
        if {$layout eq ""} {
            set layout [file join $root layout]
        }
        set rcfile [file join [dilvec::kit::root] libs.tech magic ihp-sg13g2.magicrc]
        set here [pwd]
        cd $folder
        try {
            set failed [catch {
                exec env PATH=[file join $folder bin]:$::env(PATH) TMPDIR=[file join $folder shared] \
                    STANDIN_RECORD=[file join $folder record.txt] \
                    magic -dnull -noconsole -rcfile $rcfile [file join $layout $cell.tcl] \
                    </dev/null >& [file join $folder $cell.out]
            }]
        } finally {
            cd $here
        }
        return [list $failed [file exists [file join $folder build layout $cell.gds]]]
    }

    # Judge the stand-in's record against the shared folder. Returns the scripts run
    # and a complaint for every run that used the shared folder, shared a folder with
    # another run, found its folder missing or not empty, or left it behind.
    proc judge {record shared} {
        set shared [file normalize $shared]
        set scripts {}
        set complaints {}
        set seen {}
        set run 0
        foreach line [split $record \n] {
            if {[string trim $line] eq ""} continue
            incr run
            set fields [split $line \t]
            if {[llength $fields] != 3 || [lindex $fields 1] ni {empty used missing}} {
                error "unparsed record line '$line'"
            }
            lassign $fields folder state script
            lappend scripts $script
            set folder [expr {$folder eq "" ? "" : [file normalize $folder]}]
            if {$folder eq ""} {
                lappend complaints "run $run had no temp folder"
            } elseif {$folder eq $shared} {
                lappend complaints "run $run used the shared folder"
            } elseif {[dict exists $seen $folder]} {
                lappend complaints "run $run used the folder of run [dict get $seen $folder]"
            } else {
                dict set seen $folder $run
            }
            if {$state ne "empty"} {
                lappend complaints "run $run found its folder $state"
            }
            if {$folder ne "" && $folder ne $shared && [file exists $folder]} {
                lappend complaints "run $run left its folder"
            }
        }
        if {$run == 0} {
            error "no KLayout run was recorded"
        }
        return [list $scripts $complaints]
    }

    # run_klayout alone, from tclsh, with the stand-in first on PATH
    proc call {folder environment} {
        variable root
        set driver [file join $folder driver.tcl]
        spill $driver [list source [file join $root layout common.tcl]]\n[list run_klayout -zz -r [file join $folder nothing.py]]\n
        set failed [catch {
            exec env {*}$environment STANDIN_RECORD=[file join $folder record.txt] \
                [info nameofexecutable] $driver >& [file join $folder driver.out]
        }]
        return $failed
    }

    proc record {folder} {
        set path [file join $folder record.txt]
        if {![file exists $path]} {
            return ""
        }
        return [slurp $path]
    }

    # TWO LAYOUT STEPS

    test layout-1.1 {every KLayout run of the vga and polyphase steps gets a fresh empty temp folder of its own, removed after it} -body {
        set folder [project own]
        set vga [step $folder vga]
        set polyphase [step $folder polyphase]
        list $vga $polyphase {*}[judge [record $folder] [file join $folder shared]] \
            [glob -nocomplain -directory [file join $folder shared] *]
    } -result {{0 1} {0 1} {npn13g2.py gds_post.py gds_post.py} {} {}}

    test layout-1.2 {with the planted bug the polyphase step's KLayout run is seen in the shared folder} -body {
        set folder [project planted]
        file copy [file join $root layout] [file join $folder layout]
        exec patch -s -p1 -d $folder < [file join $faults klayout_shared_tmpdir.patch]
        set polyphase [step $folder polyphase [file join $folder layout]]
        list $polyphase [lindex [judge [record $folder] [file join $folder shared]] 1]
    } -result {{0 1} {{run 1 used the shared folder} {run 1 found its folder used}}}

    # RUN_KLAYOUT

    test layout-2.1 {a KLayout that fails fails run_klayout, and its folder is still removed} -body {
        set folder [project failing]
        set failed [call $folder [list PATH=[file join $folder bin]:$::env(PATH) \
            TMPDIR=[file join $folder shared] STANDIN_EXIT=1]]
        list $failed {*}[judge [record $folder] [file join $folder shared]]
    } -result {1 nothing.py {}}

    test layout-2.2 {run_klayout fails where no klayout is on PATH} -body {
        set folder [project absent]
        set tools [file join $folder tools]
        file mkdir $tools
        foreach tool {env mktemp} {
            file link -symbolic [file join $tools $tool] [lindex [auto_execok $tool] 0]
        }
        set failed [call $folder [list PATH=$tools TMPDIR=[file join $folder shared]]]
        list $failed [record $folder] [glob -nocomplain -directory [file join $folder shared] *]
    } -result {1 {} {}}

    test layout-2.3 {run_klayout fails before KLayout starts where TMPDIR does not exist} -body {
        set folder [project nowhere]
        set failed [call $folder [list PATH=[file join $folder bin]:$::env(PATH) \
            TMPDIR=[file join $folder nowhere]]]
        list $failed [record $folder]
    } -result {1 {}}

    # THE JUDGE

    test layout-3.1 {two runs in one folder are caught in either order of their records} -body {
        set folder [file join $scratch judge]
        set first "$folder/a\tempty\tnpn13g2.py\n$folder/a\tempty\tgds_post.py\n"
        set second "$folder/a\tempty\tgds_post.py\n$folder/b\tempty\tnpn13g2.py\n$folder/a\tempty\tgds_post.py\n"
        list [lindex [judge $first $folder/shared] 1] [lindex [judge $second $folder/shared] 1]
    } -result {{{run 2 used the folder of run 1}} {{run 3 used the folder of run 1}}}

    test layout-3.2 {a run in the shared folder, one given no folder and one that found its folder used are caught} -body {
        set folder [file join $scratch judge]
        set record "$folder/shared\tempty\tnpn13g2.py\n\tmissing\tgds_post.py\n$folder/c\tused\tgds_post.py\n"
        lindex [judge $record $folder/shared] 1
    } -result {{run 1 used the shared folder} {run 2 had no temp folder} {run 2 found its folder missing} {run 3 found its folder used}}

    test layout-3.3 {a folder left behind is caught} -body {
        set folder [file join $scratch judge_left]
        file delete -force $folder
        file mkdir $folder/left
        lindex [judge "$folder/left\tempty\tgds_post.py\n" $folder/shared] 1
    } -result {{run 1 left its folder}}

    test layout-3.4 {an empty record fails} -body {
        judge "\n" /tmp/shared
    } -returnCodes error -result {no KLayout run was recorded}

    test layout-3.5 {a garbled record line fails} -body {
        judge "/tmp/a\tfresh\tgds_post.py\n" /tmp/shared
    } -returnCodes error -result "unparsed record line '/tmp/a\tfresh\tgds_post.py'"
}

namespace delete ::layout_test
