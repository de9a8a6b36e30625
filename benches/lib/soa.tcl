# BOBLET safe-operating-area listing

namespace eval soa {
    # the kit's SOA parameters for hv devices, V
    variable limits {vgs 3.0 vgd 3.0 vgb 3.0 vds 3.0 vdb 1.6 vsb 1.6}
}

# Subcircuits of a netlist text: a dict name -> {ports lines}, each line a
# list of lower-case words, continuation lines joined
proc soa::subcircuits {text} {
    set text [string map [list "\n+" " "] $text]
    set cells [dict create]
    set name ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set cells $name [list $ports {}]
            }
            .ends {
                set name ""
            }
            default {
                if {$name ne ""} {
                    lassign [dict get $cells $name] ports body
                    lappend body $words
                    dict set cells $name [list $ports $body]
                }
            }
        }
    }
    return $cells
}

# Kit MOS devices under cell, flattened: a list of {path model d g s b}, with
# ngspice's node names (prefix.net inside, the parent's net on a port)
proc soa::flatten {cells cell prefix nets} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    lassign [dict get $cells $cell] ports body
    if {[llength $ports] != [llength $nets]} {
        error "$prefix: $cell has [llength $ports] ports, the instance [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set devices {}
    foreach words $body {
        set instance [lindex $words 0]
        if {![string match x* $instance]} continue
        set rest {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend rest $word
        }
        set model [lindex $rest end]
        set local [lmap net [lrange $rest 0 end-1] {
            if {[dict exists $map $net]} {
                dict get $map $net
            } else {
                string cat $prefix . $net
            }
        }]
        set path $prefix.$instance
        if {[regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]} {
            if {[llength $local] != 4} {
                error "$path: a MOS needs four nets"
            }
            lappend devices [list $path $model {*}$local]
        } elseif {[dict exists $cells $model]} {
            lappend devices {*}[soa::flatten $cells $model $path $local]
        }
    }
    return $devices
}

# ngspice control lines that print, for every device, the largest magnitude of
# each terminal voltage over the run: "soa PATH QUANTITY VALUE"
proc soa::control {devices} {
    set lines {}
    foreach device $devices {
        lassign $device path model d g s b
        foreach {quantity plus minus} [list vgs $g $s vgd $g $d vgb $g $b vds $d $s vdb $d $b vsb $s $b] {
            if {$plus eq $minus} continue
            set difference [soa::node $plus]-[soa::node $minus]
            lappend lines "let soa_value = vecmax(abs($difference))" "echo soa $path $quantity \$&soa_value"
        }
    }
    return $lines
}

proc soa::node {net} {
    if {$net eq "0"} {
        return 0
    }
    return "v($net)"
}

# Read the printed lines: a dict path -> quantity -> value, only the values
# beyond the kit's parameters. Every device must have printed.
proc soa::beyond {text devices} {
    variable limits
    set printed [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^soa\s} $line]} continue
        if {![regexp {^soa\s+(\S+)\s+(v[gdsb]{2})\s+(\S+)\s*$} $line -> path quantity value]
                || ![string is double -strict $value]} {
            error "unreadable line: $line"
        }
        dict set printed $path $quantity $value
    }
    set found [dict create]
    foreach device $devices {
        set path [lindex $device 0]
        if {![dict exists $printed $path]} {
            error "no figures for $path"
        }
        dict for {quantity value} [dict get $printed $path] {
            if {$value > [dict get $limits $quantity]} {
                dict set found $path $quantity $value
            }
        }
    }
    return $found
}

# The listing as a Markdown table, devices in order
proc soa::table {found} {
    variable limits
    set lines [list "| device | quantity | largest (V) | kit parameter (V) |" "|---|---|---|---|"]
    foreach path [lsort [dict keys $found]] {
        foreach quantity [lsort [dict keys [dict get $found $path]]] {
            set value [dict get $found $path $quantity]
            lappend lines "| $path | $quantity | [format %.3f $value] | [dict get $limits $quantity] |"
        }
    }
    return [join $lines "\n"]
}
