# BOBLET layout helpers for the block scripts

# A block is drawn as bands stacked upward. Each band is one row of device
# groups with a channel of Metal3 tracks under it for the gates (the
# devices' poly contacts are at the bottom) and one over it for sources,
# drains and taps; Metal2 drops reach each terminal, and Metal4 columns at the
# left edge join the tracks of a net that appears in more than one channel.
namespace eval layout {
    variable folder .
    variable cell ""
    variable pitch 0.8
    variable terminals {}
    variable left -2.0
    variable dummies 0
    variable anchors {}
}

proc layout::snap {value} {
    return [format %.3f [expr {round($value/0.005)*0.005}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A wire of width w on a metal from x1 y1 to x2 y2 (one of them equal)
proc layout::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width/2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A via stack at x y from metal "from" (1-5) to metal "to", square of side size
proc layout::stack {x y from to {size 0.4}} {
    set half [expr {$size/2}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc layout::pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

proc layout::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Open an empty cell in the output folder; load would read a layout left by
# an earlier run, so its file goes first
proc layout::start {name} {
    variable folder
    variable cell
    set folder [file normalize $::env(LAYOUT_DIR)]
    set cell $name
    cd $folder
    file delete -force $cell.mag
    load $cell -force
}

# Devices of a subcircuit: a dict name -> {model nets params}, names and nets
# lower-case, params in um with the subcircuit's .param values filled in
proc layout::devices {path cell} {
    set text [string map [list "\n+" " "] [slurp $path]]
    set inside 0
    set result [dict create]
    set values [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}]; continue }
            .ends { set inside 0; continue }
            .param {
                if {$inside} {
                    foreach word [lrange $words 1 end] {
                        regexp {^(\w+)=(\S+)$} $word -> key value
                        dict set values $key [number $value $values]
                    }
                }
                continue
            }
        }
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key [number $value $values]
            } else {
                lappend nets $word
            }
        }
        dict set result [lindex $words 0] [list [lindex $nets end] [lrange $nets 0 end-1] $params]
    }
    if {![dict size $result]} {
        error "no devices of $cell in $path"
    }
    return $result
}

# Port names of a subcircuit, lower-case
proc layout::ports {path cell} {
    set text [string map [list "\n+" " "] [slurp $path]]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "no subcircuit $cell in $path"
}

# A SPICE value in um: 2u, 0.5, or {expression} of .param values
proc layout::number {value values} {
    if {[regexp {^\{(.*)\}$} $value -> expression]} {
        dict for {key known} $values {
            set expression [regsub -all "\\m$key\\M" $expression $known]
        }
        return [expr $expression]
    }
    if {[regexp {^([-+0-9.e]+)u$} $value -> number]} {
        return $number
    }
    if {[regexp {^([-+0-9.e]+)$} $value -> number]} {
        return $number
    }
    return $value
}

# Draw one kit device with its lower-left corner at x y; returns its box
proc layout::device {name model params x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    switch -glob -- $model {
        sg13_hv_* {
            set fingers [dict get $params ng]
            magic::gencell sg13g2::$model $name w [expr {double([dict get $params w])/$fingers}] \
                l [dict get $params l] nf $fingers guard 0 topc 0 botc 1 {*}$args
        }
        rppd - rhigh {
            magic::gencell sg13g2::$model $name w [dict get $params w] l [dict get $params l] bar 0 {*}$args
        }
        cap_cmim {
            magic::gencell sg13g2::cap_cmim $name w [dict get $params w] l [dict get $params l] {*}$args
        }
        default { error "no generator for $model" }
    }

    # some generators draw about their origin: bring the lower-left corner to x y
    select cell $name
    lassign [box values] x1 y1
    set dx [snap [expr {$x - $x1}]]
    set dy [snap [expr {$y - $y1}]]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um }
    select cell $name
    return [box values]
}

# The unit of a .mag file's coordinates in um
proc layout::unit {text} {
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        return [expr {0.01*$numerator/$denominator}]
    }
    return 0.01
}

# Port labels of an instance in the written layout: a dict label -> {x y} in
# um in the parent, through the instance's transform
proc layout::labels {name} {
    variable folder
    variable cell
    set parent [slurp [file join $folder $cell.mag]]
    set scale [unit $parent]
    if {![regexp "use (\\S+) +$name\\ntimestamp \\d+\\ntransform (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+)" $parent -> def a b c d e f]} {
        error "no instance $name in $cell.mag"
    }
    set text [slurp [file join $folder $def.mag]]
    set inner [unit $text]
    set result [dict create]
    foreach {-> x y label} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)$} $text] {
        set px [expr {($a*$x + $b*$y)*$inner + $c*$scale}]
        set py [expr {($d*$x + $e*$y)*$inner + $f*$scale}]
        dict set result $label [list $px $py]
    }
    if {![dict size $result]} {
        error "$def.mag has no port labels"
    }
    return $result
}

# A MOS instance's terminals as {net x y side}: drains and sources up, gates
# down. The generator labels fingers D0 S1 D2 ... and G0 G1 ..., but not the
# last source or drain, which lies one contact pitch on.
proc layout::mos_terminals {name nets fingers} {
    lassign $nets drain gate source
    set labels [labels $name]
    set result {}
    if {$fingers == 1} {
        foreach {label net side} [list D $drain up S $source up G $gate down] {
            lappend result [list $net {*}[dict get $labels $label] $side]
        }
        return $result
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set kind [expr {$k % 2 ? "S" : "D"}]
        lappend result [list [expr {$k % 2 ? $source : $drain}] {*}[dict get $labels $kind$k] up]
        lappend result [list $gate {*}[dict get $labels G$k] down]
    }
    set k [expr {$fingers - 1}]
    lassign [dict get $labels [expr {$k % 2 ? "S" : "D"}]$k] x1 y1
    lassign [dict get $labels [expr {($k - 1) % 2 ? "S" : "D"}][expr {$k - 1}]] x0 y0
    lappend result [list [expr {$fingers % 2 ? $source : $drain}] [expr {2*$x1 - $x0}] $y1 up]
    return $result
}

# Place one band at y: groups of MOS side by side, each group one kind, with a
# substrate tap strip under an NMOS group and a well with its tap strip over a
# PMOS group. An entry "dummy NAME" is a copy of NAME with every terminal on
# the group's body net. Returns {top placed}: the band's upper edge and the
# placed instances as {name nets fingers}, and adds the taps to the
# terminals as {net x y up}.
proc layout::band {devices groups y} {
    variable terminals
    set x 0.0
    set placed {}
    set spans {}
    set count 0
    foreach group $groups {
        set x [expr {$x + ($count ? 4.0 : 1.0)}]
        set first $x
        set top $y
        set kind ""
        foreach entry $group {
            set name [lindex $entry end]
            lassign [dict get $devices $name] model nets params
            if {[lindex $entry 0] eq "dummy"} {
                set body [lindex $nets 3]
                set nets [list $body $body $body $body]
                set name xdummy[incr ::layout::dummies]
            }
            if {$kind ne "" && $model ne $kind} {
                error "$name is not a $kind like the rest of its group"
            }
            set kind $model
            set body [lindex $nets 3]
            lassign [device $name $model $params $x $y] x1 y1 x2 y2
            lappend placed [list $name $nets [dict get $params ng]]
            set top [expr {max($top, $y2)}]
            set x [expr {$x2 + 1.0}]
        }
        set x [expr {$x - 1.0}]
        lappend spans [list $kind $body $first $x $top]
        incr count
    }
    set top [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 4}]]
    foreach span $spans {
        lassign $span kind body x1 x2
        if {$kind eq "sg13_hv_nmos"} {
            rect hvpsubdiff [expr {$x1 - 1.0}] [expr {$y - 2.2}] $x2 [expr {$y - 1.4}]
            rect hvpsubdiffcont [expr {$x1 - 0.75}] [expr {$y - 1.95}] [expr {$x2 - 0.3}] [expr {$y - 1.65}]
            stack [expr {$x1 - 0.6}] [expr {$y - 1.8}] 1 2 0.3
            lappend terminals [list $body [expr {$x1 - 0.6}] [expr {$y - 1.8}] up]
        } else {
            rect nwell [expr {$x1 - 1.8}] [expr {$y - 1.0}] [expr {$x2 + 1.0}] [expr {$top + 2.4}]
            rect hvnsubdiff [expr {$x1 - 1.0}] [expr {$top + 0.8}] $x2 [expr {$top + 1.6}]
            rect hvnsubdiffcont [expr {$x1 - 0.75}] [expr {$top + 1.05}] [expr {$x2 - 0.3}] [expr {$top + 1.35}]
            stack [expr {$x1 - 0.6}] [expr {$top + 1.2}] 1 2 0.3
            lappend terminals [list $body [expr {$x1 - 0.6}] [expr {$top + 1.2}] up]
        }
    }
    return [list [expr {$top + 2.4}] $placed]
}

# Nets of a band's channels: {down up}, gate nets and the rest
proc layout::band_nets {devices groups} {
    set down {}
    set up {}
    foreach group $groups {
        foreach entry $group {
            lassign [dict get $devices [lindex $entry end]] model nets
            if {[lindex $entry 0] eq "dummy"} {
                lappend down [lindex $nets 3]
                lappend up [lindex $nets 3]
                continue
            }
            lassign $nets drain gate source body
            lappend down $gate
            lappend up $drain $source $body
        }
    }
    return [list [lsort -unique $down] [lsort -unique $up]]
}

# Draw every band from y = 0 upward and collect the terminals into channels
# named BAND.down and BAND.up, with tracks for the nets in extra (a dict
# channel -> nets) as well; returns the y above the last channel
proc layout::bands {devices bands {extra {}}} {
    variable pitch
    variable terminals
    variable channels
    set channels [dict create]
    set y 0.0
    set index 0
    set all {}
    foreach groups $bands {
        lassign [band_nets $devices $groups] down up
        if {[dict exists $extra $index.down]} {
            set down [lsort -unique [concat $down [dict get $extra $index.down]]]
        }
        if {[dict exists $extra $index.up]} {
            set up [lsort -unique [concat $up [dict get $extra $index.up]]]
        }
        set base [expr {$y + 1.0}]
        set tracks 0
        foreach net $down {
            dict set channels $index.down $net [expr {$base + $tracks*$pitch}]
            incr tracks
        }
        set row [expr {$base + max($tracks - 1, 0)*$pitch + 3.5}]
        set terminals {}
        lassign [band $devices $groups $row] top placed
        set taps $terminals
        set base [expr {$top + 1.5}]
        set tracks 0
        foreach net $up {
            dict set channels $index.up $net [expr {$base + $tracks*$pitch}]
            incr tracks
        }
        set y [expr {$base + max($tracks - 1, 0)*$pitch + 1.0}]
        lappend all [list $index $placed $taps]
        incr index
    }
    writeall force

    set result {}
    foreach band $all {
        lassign $band index placed taps
        foreach tap $taps {
            lassign $tap net x ty side
            lappend result [list $net $x $ty $index.$side]
        }
        foreach item $placed {
            lassign $item name nets fingers
            foreach terminal [mos_terminals $name $nets $fingers] {
                lassign $terminal net x ty side
                lappend result [list $net $x $ty $index.$side]
            }
        }
    }
    set terminals $result
    return $y
}

# Draw the drops, tracks and columns for the collected terminals, and label
# the ports on their lowest track at the left edge. A net in anchors (a dict
# net -> x) has its tracks start and its column stand at that x in place of
# the left edge.
proc layout::route {ports} {
    variable terminals
    variable channels
    variable pitch
    variable left
    variable anchors

    # extra terminals may name nets that have no track yet in their channel
    foreach terminal $terminals {
        lassign $terminal net x y channel
        if {![dict exists $channels $channel $net]} {
            error "net $net has no track in channel $channel"
        }
    }

    # nets with tracks in more than one channel get a column
    set seen [dict create]
    dict for {channel tracks} $channels {
        dict for {net ty} $tracks {
            dict lappend seen $net $ty
        }
    }
    set columns {}
    dict for {net ys} $seen {
        if {[llength $ys] > 1} {
            lappend columns $net
        }
    }
    set edge [expr {$left - [llength $columns]*$pitch - 1.0}]

    # drops and tracks
    set reach [dict create]
    foreach terminal $terminals {
        lassign $terminal net tx ty channel
        set track [dict get $channels $channel $net]
        wire metal2 $tx $ty $tx $track 0.2
        stack $tx $track 2 3 0.3
        dict lappend reach $channel,$net $tx
    }
    dict for {channel tracks} $channels {
        dict for {net ty} $tracks {
            set xs [expr {[dict exists $reach $channel,$net] ? [dict get $reach $channel,$net] : {}}]
            set from $left
            if {$net in $columns} {
                set from [expr {$left - ([lsearch $columns $net] + 1)*$pitch}]
            }
            if {[dict exists $anchors $net]} {
                set from [dict get $anchors $net]
            }
            if {$net in $ports} {
                set from $edge
            }
            wire metal3 [tcl::mathfunc::min $from {*}$xs] $ty [tcl::mathfunc::max $from {*}$xs] $ty
        }
    }
    set index 1
    foreach net $columns {
        set cx [expr {$left - $index*$pitch}]
        if {[dict exists $anchors $net]} {
            set cx [dict get $anchors $net]
        }
        set ys [lsort -real [dict get $seen $net]]
        wire metal4 $cx [lindex $ys 0] $cx [lindex $ys end]
        foreach ty $ys {
            stack $cx $ty 3 4 0.3
        }
        incr index
    }

    # ports
    foreach net $ports {
        if {![dict exists $seen $net]} {
            error "port $net has no track"
        }
        pin $net metal3 $edge [lindex [lsort -real [dict get $seen $net]] 0]
    }
}

# A resistor string as bars laid flat from x y upward, each 2 um right of and
# just over the one before, so that every bar end drops past the bars
# below it. Neighbouring bars share a net at one side, where their ends are
# joined; the string's outer ends are added to the terminals of channel.
# Returns {y x}, the y over the last bar and the x right of every bar.
proc layout::resistors {devices names x y channel} {
    variable terminals
    set right $x
    foreach name $names {
        lassign [dict get $devices $name] model nets params
        device $name $model $params $x $y
        rotate 90
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set right [expr {max($right, $x2)}]
        set x [expr {$x + 2.0}]
        set y [expr {$y2 + 0.1}]
    }
    writeall force
    set index 0
    set ends [dict create]
    foreach name $names {
        lassign [lindex [dict get $devices $name] 1] one two
        if {$index % 2} {
            lassign [list $two $one] one two
        }
        set labels [labels $name]
        dict lappend ends $one [dict get $labels R2]
        dict lappend ends $two [dict get $labels R1]
        incr index
    }
    dict for {net points} $ends {
        if {[llength $points] == 2} {
            lassign [lsort -real -index 1 $points] lower upper
            lassign $lower x1 y1
            lassign $upper x2 y2
            wire metal2 $x1 $y1 $x1 $y2 0.3
            wire metal2 $x1 $y2 $x2 $y2 0.3
        } else {
            lappend terminals [list $net {*}[lindex $points 0] $channel]
        }
    }
    return [list [expr {$y + 1.0}] $right]
}

# MIM capacitors in columns of four from x y upward; each plate reaches
# Metal2 through a via stack (the top plate through a TopMetal1 tab 2 um to
# the left, clear of the bottom plate), added to the terminals of channel.
# Each capacitor sits 1 um right of the one below, so that the drops from
# above pass every stack below. The generator draws plates of at most 30 um
# a side, so a larger capacitor is drawn as equal units, each with its stacks.
proc layout::capacitors {devices names x y channel} {
    variable terminals
    set units {}
    foreach name $names {
        lassign [dict get $devices $name] model nets params
        set w [dict get $params w]
        set l [dict get $params l]
        set count [expr {int(ceil($w/30.0))*int(ceil($l/30.0))}]
        set side [snap [expr {sqrt($w*$l/$count)}]]
        for {set k 0} {$k < $count} {incr k} {
            lappend units [list [expr {$count > 1 ? "${name}_$k" : $name}] $model $nets $side]
        }
    }
    set column 0
    set index 0
    set cy $y
    set widest 0.0
    set placed {}
    foreach unit $units {
        lassign $unit name model nets side
        if {$index == 4} {
            set x [expr {$x + $widest + 8.0}]
            set cy $y
            set index 0
            set widest 0.0
        }
        lassign [device $name $model [dict create w $side l $side] [expr {$x + 4.0 + $index}] $cy] x1 y1 x2 y2
        set widest [expr {max($widest, $x2 - $x + 4.0)}]
        set cy [expr {$y2 + 4.0}]
        lappend placed [list $name $nets]
        incr index
    }
    writeall force
    foreach item $placed {
        lassign $item name nets
        lassign $nets plate bottom
        set labels [labels $name]
        lassign [dict get $labels C1] cx cy
        select cell $name
        lassign [box values] x1
        set tab [expr {$x1 - 2.0}]
        wire metal6 $tab $cy $cx $cy 1.8
        stack $tab $cy 2 6 1.0
        lappend terminals [list $plate $tab $cy $channel]
        lassign [dict get $labels C2] bx by
        stack $bx $by 2 5 0.6
        lappend terminals [list $bottom $bx $by $channel]
    }
}

# Write the cell and its GDS
proc layout::finish {} {
    variable cell
    variable folder
    select top cell
    writeall force
    gds write $cell.gds
    puts "layout: $cell written to $folder"
}
