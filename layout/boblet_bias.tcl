# boblet_bias layout

# The NMOS tree and the PMOS copies share one band; the mirror bottoms
# (2u/8u) sit side by side in the order of the netlist. The cascode-bias
# rppd string lies as four staggered bars over the band, its two ends
# dropping into the band's upper channel.
source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
layout::start boblet_bias
set devices [layout::devices $root/ip/boblet_bias.spice boblet_bias]

# group the MOS by kind, in netlist order
set nmos {}
set pmos {}
set bars {}
dict for {name device} $devices {
    switch -- [lindex $device 0] {
        sg13_hv_nmos { lappend nmos $name }
        sg13_hv_pmos { lappend pmos $name }
        rppd { lappend bars $name }
        default { error "$name: no place for a [lindex $device 0]" }
    }
}

# the string's outer ends: the nets of its first and last bar that leave it
set first [lindex [lindex [dict get $devices [lindex $bars 0]] 1] 0]
set last [lindex [lindex [dict get $devices [lindex $bars end]] 1] 1]
set y [layout::bands $devices [list [list $nmos $pmos]] [dict create 0.up [list $first $last]]]

# the string over the band, started left of the row so that no bar end
# drops where a drain rises
layout::resistors $devices $bars -10.0 [expr {$y + 1.5}] 0.up

layout::route [layout::ports $root/ip/boblet_bias.spice boblet_bias]
layout::finish
quit -noprompt
