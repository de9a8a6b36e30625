# boblet_diff layout

# The NMOS share the lower band and the PMOS the upper, those with their body
# on x in a well of their own. The servo's rhigh strings lie over the bands
# as staggered bars, and the MIM capacitors in a row over them; their
# terminals drop into the upper band's channel.
source [file join [file dirname [info script]] common.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
layout::start boblet_diff
set devices [layout::devices $root/ip/boblet_diff.spice boblet_diff]

# sort the devices: MOS by kind and body, resistors, capacitors
set groups [dict create]
set resistors {}
set capacitors {}
dict for {name device} $devices {
    lassign $device model nets
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos { dict lappend groups "$model [lindex $nets 3]" $name }
        rppd - rhigh { lappend resistors $name }
        cap_cmim { lappend capacitors $name }
        cparasitic { }
        default { error "$name: no place for a $model" }
    }
}

# chain the resistors into strings: an inner net joins exactly two of them
# and nothing else
set ports [layout::ports $root/ip/boblet_diff.spice boblet_diff]
set ends [dict create]
foreach name $resistors {
    foreach net [lrange [lindex [dict get $devices $name] 1] 0 1] {
        dict lappend ends $net $name
    }
}
dict for {name device} $devices {
    if {$name in $resistors} continue
    foreach net [lindex $device 1] {
        if {[dict exists $ends $net]} {
            dict lappend ends $net $name
        }
    }
}
foreach net $ports {
    if {[dict exists $ends $net]} {
        dict lappend ends $net port
    }
}
proc inner {net} {
    global ends resistors
    set users [dict get $ends $net]
    return [expr {[llength $users] == 2 && [lindex $users 0] in $resistors && [lindex $users 1] in $resistors}]
}
set strings {}
set left $resistors
while {[llength $left]} {
    # start from a bar with an outer end
    set start ""
    foreach name $left {
        foreach net [lrange [lindex [dict get $devices $name] 1] 0 1] {
            if {![inner $net]} {
                set start $name
                set from $net
            }
        }
        if {$start ne ""} break
    }
    if {$start eq ""} {
        error "the resistors form a loop"
    }
    set chain {}
    set name $start
    while {$name ne ""} {
        # orient each bar so that its first net is the one it is entered by
        lassign [dict get $devices $name] model nets params
        if {[lindex $nets 0] ne $from} {
            set nets [lreplace $nets 0 1 [lindex $nets 1] [lindex $nets 0]]
            dict set devices $name [list $model $nets $params]
        }
        lappend chain $name
        set left [lsearch -all -inline -not -exact $left $name]
        set from [lindex $nets 1]
        set next [lsearch -all -inline -not -exact [dict get $ends $from] $name]
        set name [expr {[inner $from] && [lindex $next 0] in $left ? [lindex $next 0] : ""}]
    }
    lappend strings $chain
}

# nets that the strings and capacitors bring into the upper channel
set extra {}
foreach chain $strings {
    lappend extra [lindex [lindex [dict get $devices [lindex $chain 0]] 1] 0]
    lappend extra [lindex [lindex [dict get $devices [lindex $chain end]] 1] 1]
}
foreach name $capacitors {
    lappend extra {*}[lrange [lindex [dict get $devices $name] 1] 0 1]
}

# bands: NMOS with the sink path's PMOS, then the other PMOS
# The boost node must stay small to fire within 40 ns, so the sink path and
# the boost (its hold pair first) are placed together at the start of the
# lower band, the PMOS of the sink path in a well of their own between the
# NMOS, and the PMOS of the push path and the well on x at the start of the
# upper band. The other devices follow in netlist order, and the diodes and
# switch of the floor under gn go last, away from the nets placed before them.
set bands {
    {{xmhp xmhr xmhl xmbo xmbd xmbt} {xmbc xmpc xmpd} {xmnd2 xmsk xmn xmbn xma1 xmgf xma2 xmj} sg13_hv_nmos {xmyd xmrc} {xmgb xmga}}
    {{xmbp xmp} {xmpd2 xmpu} sg13_hv_pmos {xmyq xmrt xmrd xmrh xmrl xmro} {xmgs xmgr}}
}
set placed [concat {*}[concat {*}$bands]]
set rows {}
foreach band $bands {
    set row {}
    foreach group $band {
        if {[string match sg13_* $group]} {
            # a model name stands for its devices not yet placed, a group for each body
            foreach key [dict keys $groups "$group *"] {
                set rest [lmap name [dict get $groups $key] {expr {$name in $placed ? [continue] : $name}}]
                if {[llength $rest]} {
                    lappend row $rest
                }
            }
        } else {
            lappend row [lmap name $group {expr {[dict exists $devices $name] ? $name : [continue]}}]
        }
    }
    lappend rows $row
}
set y [layout::bands $devices $rows [dict create 1.up $extra]]

# anchor the fast nets at their middle terminal, so that their tracks and
# columns stay within the devices they join
set used {}
foreach net {nb bh nd2 dn gn gp dp pd2 nr y} {
    set xs [lsort -real [lmap terminal $layout::terminals {expr {[lindex $terminal 0] eq $net ? [lindex $terminal 1] : [continue]}}]]
    set x [lindex $xs [expr {[llength $xs]/2}]]
    while {[llength [lmap other $used {expr {abs($other - $x) < 0.8 ? 1 : [continue]}}]]} {
        set x [expr {$x + 0.8}]
    }
    lappend used $x
    dict set layout::anchors $net $x
}

# capacitors over the bands, right of the last device terminal, and the
# strings right of them, each started left of the one below so that its ends
# drop clear of it; no drop from above then meets a device's drop
set base [expr {$y + 1.5}]
set x [expr {[tcl::mathfunc::max {*}[lmap terminal $layout::terminals {lindex $terminal 1}]] + 4.0}]
layout::capacitors $devices $capacitors $x $base 1.up
select top cell
set x [expr {[lindex [box values] 2] + 4.0}]
foreach chain $strings {
    set x [expr {$x + 2.0*[llength $chain] + 2.0}]
}
set y $base
foreach chain $strings {
    set x [expr {$x - 2.0*[llength $chain] - 2.0}]
    set y [lindex [layout::resistors $devices $chain $x $y 1.up] 0]
}

layout::route $ports
layout::finish
quit -noprompt
