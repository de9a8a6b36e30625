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
    }
    lappend sections [list $corner $status [string trim $printed] $table]
}

puts "# BOBLET crossing runs

These runs take each block's bench once, on the schematic, at the crossings of process,
supply, temperature and passives that lie beyond the three sign-off corners. They are made by
`make crossings` and are not part of CI.

| corner | devices | vin | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 1.8 V | 85 C | bcs |
| fast_wcs | ff | 3.6 V | 85 C | wcs |
| slow_bcs | ss | 1.8 V | -40 C | bcs |

Benches: [join $benches {, }]. $failed of [llength $corners] corners had a failed run."
foreach section $sections {
    lassign $section corner status printed table
    puts "\n## $corner ($status)\n\n```\n$printed\n```"
    if {$table ne ""} {
        puts "\nRows of these benches at this corner:\n\n$table"
    }
}
