#!/usr/bin/env tclsh
# BOBLET crossing runs

# usage: tclsh benches/crossings/crossings.tcl BENCH ... > doc/crossings.md
# Each bench runs once at each crossing corner of benches/crossings/crossings.toml;
# a run that fails is recorded with what signoff printed, and the script goes on.
set corners {slow_cold_high fast_hot_low fast_wcs slow_bcs}
set config benches/crossings/crossings.toml
set benches $argv
if {![llength $benches]} {
    puts stderr "usage: tclsh benches/crossings/crossings.tcl BENCH ..."
    exit 2
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

set sections {}
set failed 0
foreach corner $corners {
    set out build/crossings/$corner
    puts stderr "crossings: $benches at $corner"
    set status ok
    if {[catch {exec $signoff sim -j 2 $config {*}$benches --corner $corner --samples 0 --out $out 2>@1} printed]} {
        set status failed
        incr failed
    }
    set table ""
    if {[file exists $out/spec/table.md]} {
        set handle [open $out/spec/table.md]
        set table [string trim [read $handle]]
        close $handle
        if {[llength [split $table "\n"]] < 3} {
            set table ""
        }
    }

    # every figure each run printed, from its log
    set figures {}
    foreach bench $benches {
        foreach log [lsort [glob -nocomplain $out/spec/$bench/*/run.log]] {
            set handle [open $log]
            set lines {}
            foreach line [split [read $handle] "\n"] {
                if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                    lappend lines "$name = $value"
                }
            }
            close $handle
            lappend figures "$bench ([file tail [file dirname $log]]): [join $lines {, }]"
        }
    }
    set summary [lsearch -all -inline -regexp [split [string trim $printed] "\n"] {^(Not a sign-off|.*(error|failed|exited))}]
    lappend sections [list $corner $status [join $summary "\n"] [join $figures "\n\n"] $table]
}

puts "# BOBLET crossing runs

These runs take each block's bench once at the crossings of process, supply, temperature and
passives that lie beyond the three sign-off corners, with the drawn blocks from their extracted
layout and the rest from the schematic (each corner's first line says which). They are made by
`make crossings` and are not part of CI.

| corner | devices | vin | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 1.8 V | 85 C | bcs |
| fast_wcs | ff | 3.6 V | 85 C | wcs |
| slow_bcs | ss | 1.8 V | -40 C | bcs |

Benches: [join $benches {, }]. $failed of [llength $corners] corners had a failed run."
foreach section $sections {
    lassign $section corner status summary figures table
    puts "\n## $corner ($status)\n\n$summary\n\n$figures"
    if {$table ne ""} {
        puts "\nRows of these benches at this corner:\n\n$table"
    }
}
