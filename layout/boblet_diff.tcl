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

# bands: NMOS, then the PMOS groups
set nmos {}
set pmos {}
dict for {key names} $groups {
    if {[lindex $key 0] eq "sg13_hv_nmos"} {
        lappend nmos $names
    } else {
        lappend pmos $names
    }
}
set y [layout::bands $devices [list $nmos $pmos] [dict create 1.up $extra]]

# strings over the bands, each started left of the one below so that its
# ends drop clear of it; the capacitors right of the strings, where their
# drops meet nothing on the way down
set base [expr {$y + 1.5}]
set y $base
# The strings start at -28 um because the edge detector's devices lengthen
# the upper band; from -10 um a string end dropped onto the x of a device
# drop of another net (dl shorted to vin).
set x -28.0
set right 0.0
foreach chain $strings {
    lassign [layout::resistors $devices $chain $x $y 1.up] y edge
    set right [expr {max($right, $edge)}]
    set x [expr {$x - 2.0*[llength $chain] - 2.0}]
}
layout::capacitors $devices $capacitors $right $base 1.up

layout::route $ports
layout::finish
quit -noprompt
