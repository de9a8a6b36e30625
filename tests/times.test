# Tests of the sign-off run times

package require tcltest
namespace import ::tcltest::*

# scratch files go to a folder of their own, never the working directory
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] boblet-times-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source [file join [file dirname [info script]] .. benches times.tcl]

# a run folder whose tool ran from START to END, in seconds
proc run {folder bench point name start end} {
    set run [file join $folder spec $bench $point]
    file mkdir $run
    close [open [file join $run $name.log.cmd] w]
    close [open [file join $run $name.log] w]
    file mtime [file join $run $name.log.cmd] $start
    file mtime [file join $run $name.log] $end
}

set folder [makeDirectory run]
run $folder stab tt_a command 1000 1040
run $folder stab tt_b command 2000 2020
run $folder step tt run 3000 3100

test runs-1 {each run's seconds, from its command line to its log} {
    times::runs $folder
} {{stab 40} {stab 20} {step 100}}

test table-1 {benches longest first, with their shares} {
    times::table [times::runs $folder]
} {| bench | runs | seconds | mean a run | longest run | share |
|---|---|---|---|---|---|
| step | 1 | 100 | 100 | 100 | 62.5 % |
| stab | 2 | 60 | 30 | 40 | 37.5 % |
| all | 3 | 160 | | | 100 % |}

test table-2 {the other order of runs gives the same table} {
    times::table {{step 100} {stab 20} {stab 40}}
} [times::table [times::runs $folder]]

test runs-2 {a tool without its log fails} -body {
    set broken [makeDirectory broken]
    run $broken iq tt run 10 20
    file delete [file join $broken spec iq tt run.log]
    times::runs $broken
} -returnCodes error -match glob -result {run * has no log run.log}

test runs-3 {a folder without runs fails} -body {
    times::runs [makeDirectory empty]
} -returnCodes error -match glob -result {no runs under *}

test runs-4 {a run that started no tool fails} -body {
    set idle [makeDirectory idle]
    file mkdir [file join $idle spec iq tt]
    times::runs $idle
} -returnCodes error -match glob -result {run * started no tool}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
