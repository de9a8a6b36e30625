#!/usr/bin/env tclsh
# BOBLET: run an AC deck from the settled state

# usage: tclsh benches/settled.tcl DECK [MEASURE ...]
# The deck's .control section runs from the state the regulator settles to
# after it is enabled at 1 us, given to ngspice as .nodeset values; a plain
# operating point with en high does not converge in this circuit. Measures
# named after the deck may fail.

source [file join [file dirname [info script]] lib measure.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benches/settled.tcl DECK \[MEASURE ...\]"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "settled: $name is not set"
        exit 2
    }
}
set deck [file normalize [lindex $argv 0]]
set may_fail [lmap name [lrange $argv 1 end] {string tolower $name}]
if {[catch {open $deck} handle]} {
    puts stderr "settled: $handle"
    exit 2
}
set text [read $handle]
close $handle

# split the deck: the circuit, then its .control section
set lines [split $text "\n"]
set start [lsearch -regexp $lines {^\s*\.control\s*$}]
set stop [lsearch -regexp $lines {^\s*\.endc\s*$}]
if {$start < 1 || $stop < $start} {
    puts stderr "settled: $deck has no .control section"
    exit 2
}
set circuit {}
foreach line [lrange $lines 0 [expr {$start - 1}]] {
    if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
        set line ".include [file normalize [file join [file dirname $deck] $path]]"
    }
    lappend circuit $line
}

# the corner and the row's point come last, so their parameters win
lappend circuit ".include $env(SIGNOFF_NETLIST)" ".include $env(SIGNOFF_HEADER)"
set control [join [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] "\n"]

set name [file rootname [file tail $deck]]
puts "settled: $name from the state 50 us after power-up"
if {[catch {measure::settle_and_run $env(SIGNOFF_DIR) $name [join $circuit "\n"] $control $may_fail} log]} {
    puts stderr "settled: $log"
    exit 1
}

# pass the deck's figures on
set printed 0
foreach line [split $log "\n"] {
    if {[regexp {^\s*\S+\s*=\s*\S+\s*$} $line]} {
        puts [string trim $line]
        incr printed
    }
}
if {!$printed} {
    puts stderr "settled: $name printed no figure"
    exit 1
}
