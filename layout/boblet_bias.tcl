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

# lay the bars turned, each 2 um right of and 2.6 um over the one before,
# from left of the row, so that no bar end drops where a drain rises
set x -10.0
set y [expr {$y + 1.5}]
foreach name $bars {
    lassign [dict get $devices $name] model nets params
    layout::device $name $model $params $x $y
    rotate 90
    set x [expr {$x + 2.0}]
    set y [expr {$y + 2.6}]
}
writeall force

# alternate the bars' ends so that neighbours share a net at one side: join
# those, and drop the string's two outer ends
set index 0
set ends [dict create]
foreach name $bars {
    lassign [lindex [dict get $devices $name] 1] one two
    if {$index % 2} {
        lassign [list $two $one] one two
    }
    set labels [layout::labels $name]
    dict lappend ends $one [dict get $labels R2]
    dict lappend ends $two [dict get $labels R1]
    incr index
}
dict for {net points} $ends {
    if {[llength $points] == 2} {
        lassign [lsort -real -index 1 $points] lower upper
        lassign $lower x1 y1
        lassign $upper x2 y2
        layout::wire metal2 $x1 $y1 $x1 $y2 0.3
        layout::wire metal2 $x1 $y2 $x2 $y2 0.3
    } else {
        lappend layout::terminals [list $net {*}[lindex $points 0] 0.up]
    }
}

layout::route {vin vss ibias bon fen vbp ibd}
layout::finish
quit -noprompt
