#!/usr/bin/env tclsh
# BOBLET: run an AC deck from the settled state

# The deck's .control section runs from the state the regulator settles to
# after it is enabled at 1 us, given to ngspice as .nodeset values; a plain
# operating point with en high does not converge in this circuit. OUTPUT is
# the regulated node, whose operating point must match its settled value.
# Measures named after it may fail.

source [file join [file dirname [info script]] lib measure.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh benches/settled.tcl DECK OUTPUT \[MEASURE ...\]"
    exit 2
}
measure::require_env settled {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
lassign $argv deck output
set deck [file normalize $deck]
set name [file rootname [file tail $deck]]
set may_fail [lmap measure [lrange $argv 2 end] {string tolower $measure}]

# run from the settled state
puts "settled: $name from the state 40 us after power-up"
if {[catch {
    lassign [measure::deck_parts $deck $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER)] circuit control
    measure::settle_and_run $env(SIGNOFF_DIR) $name $circuit $control $may_fail $output
} log]} {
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
