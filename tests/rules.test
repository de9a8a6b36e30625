# BOBLET layout rule script tests
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder [makeDirectory rules]

# draw boxes into a GDS, run the rule script on it, return {exit counts}
proc judge {name boxes} {
    global root python folder
    set gds [file join $folder $name.gds]
    exec $python [file join $root tests cases draw_gds.py] $gds << $boxes
    set code 0
    if {[catch {exec $python [file join $root layout rules.py] $gds 2>@1} text options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    set counts [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\S+) = (\d+)$} $line -> rule count]} {
            dict set counts $rule $count
        }
    }
    return [list $code $counts]
}

proc count {result rule} {
    return [list [lindex $result 0] [dict get [lindex $result 1] $rule]]
}

# layers: Activ 1, pSD 14, NWell 31, Metal1 8, Metal3 30, TopMetal2 134
test lu-1 {N+ active 15 um from a tie passes} -body {
    count [judge lu1 "1 0 0 0 2 2\n1 0 17 0 19 2\n14 0 16.5 -0.5 19.5 2.5"] LU.b
} -result {0 0}

test lu-2 {the far end of a 30 um N+ strip beside one tie fails} -body {
    count [judge lu2 "1 0 0 0 30 1\n1 0 -3 0 -1 1\n14 0 -3.5 -0.5 -0.5 1.5"] LU.b
} -result {1 1}

test lu-3 {N+ active inside NWell needs no substrate tie} -body {
    count [judge lu3 "1 0 0 0 2 2\n31 0 -1 -1 3 3"] LU.b
} -result {0 0}

test lu-4 {a p+ area inside NWell is no substrate tie} -body {
    count [judge lu4 "1 0 0 0 2 2\n1 0 30 0 32 2\n14 0 29.5 -0.5 32.5 2.5\n31 0 29 -1 33 3\n1 0 40 0 42 2\n14 0 39.5 -0.5 42.5 2.5\n31 0 39 -1 43 3"] LU.b
} -result {1 1}

test m1e-1 {Metal1 0.25 um beside a 1 um wide line passes} -body {
    count [judge m1e1 "8 0 0 0 1 5\n8 0 1.25 0 1.45 5"] M1.e
} -result {0 0}

test m1e-2 {Metal1 0.20 um beside a 1 um wide line over 5 um fails} -body {
    count [judge m1e2 "8 0 0 0 1 5\n8 0 1.2 0 1.4 5"] M1.e
} -result {1 1}

test m1e-3 {a parallel run of 0.8 um passes at 0.20 um} -body {
    count [judge m1e3 "8 0 0 0 1 5\n8 0 1.2 0 1.4 0.8"] M1.e
} -result {0 0}

test m1e-4 {two 0.3 um lines are not wide} -body {
    count [judge m1e4 "8 0 0 0 0.3 5\n8 0 0.5 0 0.8 5"] M1.e
} -result {0 0}

test mne-1 {Metal3 0.23 um beside a 0.5 um line fails} -body {
    count [judge mne1 "30 0 0 0 0.5 5\n30 0 0.73 0 0.93 5"] Mn.e
} -result {1 1}

test mne-2 {Metal3 0.25 um beside a 0.5 um line passes} -body {
    count [judge mne2 "30 0 0 0 0.5 5\n30 0 0.75 0 0.95 5"] Mn.e
} -result {0 0}

test m1f-1 {Metal1 0.5 um beside a 12 um plate over 12 um fails} -body {
    count [judge m1f1 "8 0 0 0 12 12\n8 0 12.5 0 13 12"] M1.f
} -result {1 1}

test m1f-2 {Metal1 0.65 um beside a 12 um plate passes} -body {
    count [judge m1f2 "8 0 0 0 12 12\n8 0 12.65 0 13.15 12"] M1.f
} -result {0 0}

test tm2-1 {TopMetal2 4.5 um beside a 6 um line over 60 um fails} -body {
    count [judge tm21 "134 0 0 0 6 60\n134 0 10.5 0 12.5 60"] TM2.bR
} -result {1 1}

test tm2-2 {TopMetal2 5.1 um beside a 6 um line passes} -body {
    count [judge tm22 "134 0 0 0 6 60\n134 0 11.1 0 13.1 60"] TM2.bR
} -result {0 0}

test read-1 {a missing layout fails} -body {
    catch {exec $python [file join $root layout rules.py] [file join $folder none.gds] 2>@1} text options
    lindex [dict get $options -errorcode] end
} -result 2

test read-2 {a garbled layout fails} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    catch {exec $python [file join $root layout rules.py] $path 2>@1} text options
    lindex [dict get $options -errorcode] end
} -result 2

cleanupTests
