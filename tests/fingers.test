# Tests of the finger join of extracted netlists
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] boblet-fingers-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# join the fingers of TEXT, return {exit-code output-devices-or-message}
proc join_fingers {text} {
    global root python scratch
    set input [makeFile $text in.spice]
    set output [file join $scratch out.spice]
    file delete $output
    if {[catch {exec $python [file join $root layout fingers.py] $input $output 2>@1} message options]} {
        regsub {\nchild process exited abnormally$} $message {} message
        return [list [lindex [dict get $options -errorcode] end] [string trim $message]]
    }
    set handle [open $output]
    set lines [lrange [split [string trim [read $handle]] "\n"] 1 end]
    close $handle
    return [list 0 $lines]
}

test fingers-1 {two fingers in one orientation become one device} {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X2 d g s b sg13_hv_nmos ad=0.2p pd=1.4u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
.ends"
} {0 {{.subckt a d g s b} {X1 d g s b sg13_hv_nmos w=2e-06 ad=4e-13 as=6e-13 pd=2.8e-06 ps=4e-06 ng=2 l=0.5u pre_layout=0} .ends}}

test fingers-2 {a finger drawn with drain and source exchanged adds its areas to the other side} {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_pmos ad=0.2p pd=1u as=0.5p ps=3u w=1u l=0.5u
X2 s g d b sg13_hv_pmos ad=0.2p pd=1u as=0.5p ps=3u w=1u l=0.5u
.ends"
} {0 {{.subckt a d g s b} {X1 d g s b sg13_hv_pmos w=2e-06 ad=7e-13 as=7e-13 pd=4e-06 ps=4e-06 ng=2 l=0.5u} .ends}}

test fingers-3 {fingers on another gate or length stay apart, other lines are copied} {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u
X2 d s s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u
X3 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=1u
X4 d b rhigh l=10u w=0.5u
C1 d b 1.5f
.ends"
} {0 {{.subckt a d g s b} {X4 d b rhigh l=10u w=0.5u} {C1 d b 1.5f} {X1 d g s b sg13_hv_nmos w=1e-06 ad=2e-13 as=2e-13 pd=1e-06 ps=1e-06 ng=1 l=0.5u} {X2 d s s b sg13_hv_nmos w=1e-06 ad=2e-13 as=2e-13 pd=1e-06 ps=1e-06 ng=1 l=0.5u} {X3 d g s b sg13_hv_nmos w=1e-06 ad=2e-13 as=2e-13 pd=1e-06 ps=1e-06 ng=1 l=1u} .ends}}

test fingers-4 {a finger without its width fails} -body {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u l=0.5u
.ends"
} -match glob -result {1 {fingers: line 2: X1 has no w}}

test fingers-5 {a garbled value fails} -body {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2x ps=1u w=1u l=0.5u
.ends"
} -match glob -result {1 {fingers: line 2: cannot read the value*}}

test fingers-6 {a device that is already a multiple fails} -body {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.5u ng=2
.ends"
} -result {1 {fingers: line 2: X1 is already a multiple device}}

test fingers-7 {a subcircuit without its end fails} -body {
    join_fingers ".subckt a d g s b
X1 d g s b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.5u"
} -result {1 {fingers: the subcircuit has no .ends}}

test fingers-8 {a missing netlist fails} -body {
    list [catch {exec $python [file join $root layout fingers.py] [file join $scratch none.spice] [file join $scratch out.spice] 2>@1} message] [string match "fingers: *No such file*" $message]
} -result {1 1}

cleanupTests
file delete -force $scratch
set failed $::tcltest::numTests(Failed)
exit [expr {$failed > 0}]
