namespace eval dilvec {
    variable commands {
        size       {size::run        "build/sizing.tcl and build/sizing_report.txt"}
        schematics {xschem::run      "xschem schematics of every cell"}
        netlists   {xschem::netlists "SPICE views of every schematic, netlisted by xschem"}
        benches    {bench::run       "ngspice benches of every cell"}
        characterise {pair::run      "four-port matrices of one vga pair against its code, at one corner"}
        states     {states::run      "code search and the 32 states on the schematic at one corner"}
        bench      {bench::command   "a bench that signoff runs at one corner: polyphase, dac, reference or stress"}
    }
}

proc dilvec::usage {} {
    variable commands
    set lines [list "usage: dilvec COMMAND ?options?" ""]
    foreach {name entry} $commands {
        lappend lines [format "  %-12s %s" $name [lindex $entry 1]]
    }
    return [join $lines \n]
}

# Every command runs from the project's root and reports errors on stderr
# with a non-zero exit, so that make and CI stop at the first failure.
proc dilvec::main {root argv} {
    variable commands
    if {[llength $argv] == 0 || [lindex $argv 0] in {help -h --help}} {
        puts [usage]
        return [expr {[llength $argv] == 0}]
    }
    set name [lindex $argv 0]
    if {![dict exists $commands $name]} {
        puts stderr "dilvec: unknown command '$name'\n[usage]"
        return 2
    }
    set handler [lindex [dict get $commands $name] 0]
    if {[catch {${handler} $root {*}[lrange $argv 1 end]} message options]} {
        if {[dict get $options -errorcode] eq "DILVEC"} {
            puts stderr "dilvec $name: $message"
        } else {
            puts stderr "dilvec $name: internal error: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

proc dilvec::fail {message} {
    return -code error -errorcode DILVEC $message
}

# A plain decimal number, so that nan, inf and hexadecimal are refused
proc dilvec::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# FILES
proc dilvec::read_text {path} {
    if {![file readable $path]} {
        fail "[dilvec::design::shown $path]: file not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Written with LF line ends, so that the committed views compare equal on every machine
proc dilvec::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# NGSPICE
# Runs folder/name.sp in its folder beside the kit's .spiceinit, one thread as
# the deck sets it, and returns the log. An error line or a failed exit fails
# with the run named by what.
proc dilvec::ngspice {folder name what} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    set kit_root [dilvec::kit::root]
    file copy -force [file join $kit_root libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec env PDK=ihp-sg13g2 PDK_ROOT=[file dirname $kit_root] ngspice -b $name.sp 2>@1} log]
    } finally {
        cd $here
    }
    set log_path [file join $folder $name.log]
    write_text $log_path $log\n
    set shown [dilvec::design::shown $log_path]
    if {[regexp -nocase -line {^.*(\merror\M|\mfatal\M|aborted).*$} $log line]} {
        fail "ngspice failed at $what: [string trim $line] (see $shown)"
    }
    if {$failed} {
        fail "ngspice failed at $what: [lindex [split [string trim $log] \n] end] (see $shown)"
    }
    return $log
}
