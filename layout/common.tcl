# BOBLET layout helpers for the block scripts

namespace eval layout {
    variable cells {}
    variable folder .
}

proc layout::snap {value} {
    return [format %.3f [expr {round($value/0.005)*0.005}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Devices of a subcircuit: a list of {name model nets params}, names and nets
# lower-case, params a dict of the SPICE values in um
proc layout::devices {path cell} {
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    set inside 0
    set result {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [lindex $words 0] {
            .subckt { set inside [expr {[lindex $words 1] eq $cell}]; continue }
            .ends { set inside 0; continue }
        }
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {[regexp {^([-0-9.e]+)u$} $value -> number]} {
                    set value $number
                }
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        lappend result [list [lindex $words 0] $model [lrange $nets 0 end-1] $params]
    }
    if {![llength $result]} {
        error "no devices of $cell in $path"
    }
    return $result
}

# Draw one kit device with its lower-left corner at x y; returns its
# bounding box {x1 y1 x2 y2}
proc layout::device {name model params x y args} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    switch -glob -- $model {
        sg13_hv_* {
            set fingers [dict get $params ng]
            magic::gencell sg13g2::$model $name w [expr {[dict get $params w]/$fingers}] \
                l [dict get $params l] nf $fingers {*}$args
        }
        rppd {
            magic::gencell sg13g2::rppd $name w [dict get $params w] l [dict get $params l] bar 0 {*}$args
        }
        cap_cmim {
            magic::gencell sg13g2::cap_cmim $name w [dict get $params w] l [dict get $params l] {*}$args
        }
        default { error "no generator for $model" }
    }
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

proc layout::slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Port labels of an instance in the written layout: a dict label -> {x y} in
# um in the parent, through the instance's transform
proc layout::terminals {cell name} {
    variable folder
    set parent [slurp [file join $folder $cell.mag]]
    set scale [unit $parent]
    if {![regexp "use (\\S+) +$name\ntimestamp \\d+\ntransform (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+)" $parent -> def a b c d e f]} {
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

# A via stack at x y from metal "from" (1-5) to metal "to", square of side size
proc layout::stack {x y from to {size 0.4}} {
    set half [expr {$size/2}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A wire of width w on a metal from x1 y1 to x2 y2 (one of them equal)
proc layout::wire {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width/2}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A port label on a metal at x y
proc layout::pin {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}
