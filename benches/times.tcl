#!/usr/bin/env tclsh
# BOBLET run times of a sign-off

# Each run folder that signoff leaves holds, for every tool it started, the
# command line (NAME.log.cmd, written as the tool starts) and its log
# (NAME.log, written to the end). The time between the two is the run's wall
# time, which is its CPU time too while runs are single-threaded ngspice and
# no more of them run than there are cores.

namespace eval times {}

# {bench seconds} for every run under FOLDER/spec/BENCH/POINT
proc times::runs {folder} {
    set runs {}
    foreach run [lsort [glob -nocomplain -type d [file join $folder spec * *]]] {
        set bench [file tail [file dirname $run]]
        set commands [glob -nocomplain -directory $run *.log.cmd]
        if {![llength $commands]} {
            error "run $run started no tool"
        }
        set seconds 0
        foreach command $commands {
            set log [file rootname $command]
            if {![file exists $log]} {
                error "run $run has no log [file tail $log]"
            }
            incr seconds [expr {[file mtime $log] - [file mtime $command]}]
        }
        lappend runs [list $bench $seconds]
    }
    if {![llength $runs]} {
        error "no runs under [file join $folder spec]"
    }
    return $runs
}

# a Markdown table of each bench's runs, seconds and share, longest first
proc times::table {runs} {
    set total 0
    set benches [dict create]
    foreach run $runs {
        lassign $run bench seconds
        dict lappend benches $bench $seconds
        incr total $seconds
    }
    set rows {}
    dict for {bench list} $benches {
        set sum [tcl::mathop::+ {*}$list]
        lappend rows [list $bench [llength $list] $sum [tcl::mathfunc::max {*}$list]]
    }
    set lines [list "| bench | runs | seconds | mean a run | longest run | share |" "|---|---|---|---|---|---|"]
    foreach row [lsort -integer -decreasing -index 2 $rows] {
        lassign $row bench count sum longest
        set share [expr {$total ? 100.0*$sum/$total : 0.0}]
        lappend lines [format "| %s | %d | %d | %.0f | %d | %.1f %% |" $bench $count $sum [expr {double($sum)/$count}] $longest $share]
    }
    lappend lines [format "| all | %d | %d | | | 100 %% |" [llength $runs] $total]
    return [join $lines "\n"]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/times.tcl build/signoff/NAME"
        exit 2
    }
    if {[catch {times::table [times::runs [lindex $argv 0]]} table]} {
        puts stderr "times: $table"
        exit 1
    }
    puts $table
}
