# boblet_ota layout

# The input pair's four halves form a two-dimensional common centroid over
# two bands (A B over B A), with the boost pair's two devices, of the same
# size, beside them, each row closed by a dummy at both ends. The other PMOS
# share those bands in a group of their own, and every NMOS sits in the band
# below.
source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
layout::start boblet_ota
set devices [layout::devices $root/ip/boblet_ota.spice boblet_ota]

set pair {xma1 xma2 xmb1 xmb2 xmxa xmxb}
set nmos {}
set pmos {}
dict for {name device} $devices {
    if {$name in $pair} continue
    switch -- [lindex $device 0] {
        sg13_hv_nmos { lappend nmos $name }
        sg13_hv_pmos { lappend pmos $name }
        default { error "$name: no place for a [lindex $device 0]" }
    }
}

# the other PMOS split between the pair's two bands
set half [expr {([llength $pmos] + 1)/2}]
set lower [list [list dummy xma1] xma1 xmb1 xmxa [list dummy xmxa]]
set upper [list [list dummy xmb2] xmb2 xma2 xmxb [list dummy xmxb]]
layout::bands $devices [list \
    [list $nmos] \
    [list $lower [lrange $pmos 0 $half-1]] \
    [list $upper [lrange $pmos $half end]]]

layout::route [layout::ports $root/ip/boblet_ota.spice boblet_ota]
layout::finish
quit -noprompt
