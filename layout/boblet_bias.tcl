# boblet_bias layout

# Drawn from ip/boblet_bias.spice: the NMOS tree in one row over a substrate
# tap strip, the PMOS beside it in one well under its tap strip, and the
# cascode-bias rppd string as staggered bars above. Sources, drains and the
# string's ends reach a channel of Metal3 tracks between the row and the bars,
# gates one below the row, and a net with terminals in both is joined by
# Metal4 at the left edge.
source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set layout::folder [file normalize $env(LAYOUT_DIR)]
set cell boblet_bias
set ports {vin vss ibias bon fen vbp ibd}

# start from an empty cell: load would read a layout left by an earlier run
cd $layout::folder
file delete -force $cell.mag
load $cell -force
set devices [layout::devices $root/ip/$cell.spice $cell]

# place the row
set x 0.0
set placed {}
set span {}
foreach kind {sg13_hv_nmos sg13_hv_pmos} gap {1.0 3.0} {
    set x [expr {$x + $gap}]
    set first $x
    foreach device $devices {
        lassign $device name model nets params
        if {$model ne $kind} continue
        set fixed [layout::device $name $model $params $x 0 guard 0 topc 0 botc 1]
        lappend placed [list $name $model $nets $fixed]
        set x [expr {[lindex $fixed 2] + $gap}]
    }
    dict set span $kind [list $first [expr {$x - $gap}]]
    set x [expr {$x - $gap}]
}
set rowtop [tcl::mathfunc::max {*}[lmap item $placed {lindex $item 3 3}]]

# lay the string's bars over the top channel, turned, staggered so that each
# bar's ends drop past the bars below it, and started left of the row so that
# no end drops where a drain rises
set y [expr {$rowtop + 2.4 + 1.5 + [llength $devices]*0.8}]
set x -10.0
foreach device $devices {
    lassign $device name model nets params
    if {$model ne "rppd"} continue
    layout::device $name $model $params $x $y
    rotate 90
    lappend placed [list $name $model $nets [box values]]
    set x [expr {$x + 2.0}]
    set y [expr {$y + 2.6}]
}
writeall force

# collect terminals: MOS drains and sources up, gates down; the string's bars
# alternate, so neighbouring ends share a net and only the string's two ends
# go down
set terminals {up {} down {}}
set bar 0
foreach item $placed {
    lassign $item name model nets fixed
    set labels [layout::terminals $cell $name]

    if {$model eq "rppd"} {
        lassign $nets first second
        if {$bar % 2} {
            lassign [list $second $first] first second
        }
        foreach {label net} [list R2 $first R1 $second] {
            set point [dict get $labels $label]
            dict lappend ends $net [list $label {*}$point]
        }
        incr bar
        continue
    }
    lassign $nets drain gate source
    foreach {label net way} [list D $drain up S $source up G $gate down] {
        dict lappend terminals $way [list $net {*}[dict get $labels $label]]
    }
}

# join the bars' shared ends; an end whose net leaves the string goes down
set outside [concat $ports [lmap terminal [concat [dict get $terminals up] [dict get $terminals down]] {lindex $terminal 0}]]
dict for {net points} $ends {
    if {[llength $points] == 2} {
        lassign [lsort -real -index 2 $points] lower upper
        lassign $lower -> x1 y1
        lassign $upper -> x2 y2
        layout::wire metal2 $x1 $y1 $x1 $y2 0.3
        layout::wire metal2 $x1 $y2 $x2 $y2 0.3
    } elseif {$net in $outside} {
        lassign [lindex $points 0] label px py
        dict lappend terminals up [list $net $px $py]
    } else {
        error "string net $net has one end and leaves nowhere"
    }
}

# substrate taps under the NMOS, a well with its taps over the PMOS; each
# strip is tied left of its first device, clear of the drain drops
lassign [dict get $span sg13_hv_nmos] x1 x2
layout::rect hvpsubdiff [expr {$x1 - 1.0}] -2.2 $x2 -1.4
layout::rect hvpsubdiffcont [expr {$x1 - 0.75}] -1.95 [expr {$x2 - 0.3}] -1.65
layout::stack [expr {$x1 - 0.6}] -1.8 1 2 0.3
dict lappend terminals up [list vss [expr {$x1 - 0.6}] -1.8]
lassign [dict get $span sg13_hv_pmos] x1 x2
layout::rect nwell [expr {$x1 - 1.8}] -1.0 [expr {$x2 + 1.0}] [expr {$rowtop + 2.4}]
layout::rect hvnsubdiff [expr {$x1 - 1.0}] [expr {$rowtop + 0.8}] $x2 [expr {$rowtop + 1.6}]
layout::rect hvnsubdiffcont [expr {$x1 - 0.75}] [expr {$rowtop + 1.05}] [expr {$x2 - 0.3}] [expr {$rowtop + 1.35}]
layout::stack [expr {$x1 - 0.6}] [expr {$rowtop + 1.2}] 1 2 0.3
dict lappend terminals up [list vin [expr {$x1 - 0.6}] [expr {$rowtop + 1.2}]]
set rowtop [expr {$rowtop + 2.4}]

# assign tracks, one per net and channel
set pitch 0.8
set left -2.0
foreach way {up down} {
    set nets [lsort -unique [concat [lmap terminal [dict get $terminals $way] {lindex $terminal 0}]]]
    set index 0
    foreach net $nets {
        if {$way eq "up"} {
            dict set track $way $net [expr {$rowtop + 1.5 + $index*$pitch}]
        } else {
            dict set track $way $net [expr {-3.5 - $index*$pitch}]
        }
        incr index
    }
}

# nets on both sides get a Metal4 column left of the row; ports without a
# track on one side are labelled on the other
set columns {}
foreach net [dict keys [dict get $track up]] {
    if {[dict exists $track down $net]} {
        lappend columns $net
    }
}
set edge [expr {$left - [llength $columns]*$pitch - 1.0}]

# draw the drops and tracks
foreach way {up down} {
    set reach [dict create]
    foreach terminal [dict get $terminals $way] {
        lassign $terminal net tx ty
        set ty0 [dict get $track $way $net]
        layout::wire metal2 $tx $ty $tx $ty0 0.2
        layout::stack $tx $ty0 2 3 0.3
        dict lappend reach $net $tx
    }
    dict for {net xs} $reach {
        set ty0 [dict get $track $way $net]
        set from $left
        if {$net in $columns} {
            set from [expr {$left - ([lsearch $columns $net] + 1)*$pitch}]
        }
        if {$net in $ports} {
            set from $edge
        }
        layout::wire metal3 [tcl::mathfunc::min $from {*}$xs] $ty0 [tcl::mathfunc::max {*}$xs] $ty0
    }
}
set index 1
foreach net $columns {
    set cx [expr {$left - $index*$pitch}]
    set y1 [dict get $track down $net]
    set y2 [dict get $track up $net]
    layout::wire metal4 $cx $y1 $cx $y2
    layout::stack $cx $y1 3 4 0.3
    layout::stack $cx $y2 3 4 0.3
    incr index
}

# ports on their tracks at the left edge
foreach net $ports {
    set way [expr {[dict exists $track down $net] ? "down" : "up"}]
    if {![dict exists $track $way $net]} {
        error "port $net has no track"
    }
    layout::pin $net metal3 $edge [dict get $track $way $net]
}

select top cell
writeall force
gds write $cell.gds
puts "layout: $cell written to $layout::folder"
quit -noprompt
