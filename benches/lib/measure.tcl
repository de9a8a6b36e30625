# BOBLET bench measurements

namespace eval measure {}

# A finite number as ngspice prints it
proc measure::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Read the devices of one subcircuit from a netlist text: a list of
# {name model nets}, nets as {d g s b}. Continuation lines are joined first.
proc measure::subckt_devices {text cell} {
    set text [string map [list "\n+" " "] $text]
    set devices {}
    set inside 0
    set found 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} continue
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {set found 1}
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {![regexp {^sg13_(hv|lv)_(nmos|pmos)$} $model]} continue
        lappend devices [list $first $model [lrange $words 1 4]]
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    return $devices
}

# ngspice's path to the model instance inside a kit MOS wrapper
proc measure::device_path {prefix name model} {
    return "@n.$prefix.$name.n$model"
}

# Least Vds - Vdsat in mV over {name vds vdss} triples; returns {margin name}
proc measure::least_margin {triples} {
    if {![llength $triples]} {
        error "no devices to judge"
    }
    set best ""
    foreach triple $triples {
        lassign $triple name vds vdss
        if {![measure::is_number $vds] || ![measure::is_number $vdss]} {
            error "device $name: unreadable vds '$vds' or vdsat '$vdss'"
        }
        set margin [expr {(abs($vds) - abs($vdss))*1000.0}]
        if {$best eq "" || $margin < [lindex $best 0]} {
            set best [list $margin $name]
        }
    }
    return $best
}

# Lines 'name = number' of a simulator log, as a dict; a measure's window
# (from= ... to= ...) may follow the number
proc measure::figures {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)(\s+from=\s*\S+\s+to=\s*\S+)?\s*$} $line -> name value]
                && [measure::is_number $value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# The value of one figure, which must be there
proc measure::figure {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "the simulation printed no $name"
    }
    return [dict get $values $name]
}

# The trim code whose output lies nearest the target: {code error_pct}
proc measure::pick_code {outputs target} {
    if {![dict size $outputs]} {
        error "no trim codes measured"
    }
    set best ""
    dict for {code vout} $outputs {
        set error [expr {($vout/$target - 1.0)*100.0}]
        if {$best eq "" || abs($error) < abs([lindex $best 1])} {
            set best [list $code $error]
        }
    }
    return $best
}

# Largest |vout/target - 1| in percent over a list of outputs
proc measure::worst_error_pct {outputs target} {
    if {![llength $outputs]} {
        error "no outputs measured"
    }
    set worst 0.0
    foreach vout $outputs {
        set error [expr {abs($vout/$target - 1.0)*100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Smallest and largest output step between neighbouring codes k and k+1,
# in percent of target; outputs is a dict k -> vout for every k in range
proc measure::steps_pct {outputs target first last} {
    set low ""
    set high ""
    for {set k $first} {$k < $last} {incr k} {
        foreach code [list $k [expr {$k + 1}]] {
            if {![dict exists $outputs $code]} {
                error "no output for code $code"
            }
        }
        set step [expr {([dict get $outputs [expr {$k + 1}]] - [dict get $outputs $k])/$target*100.0}]
        if {$low eq "" || $step < $low} {set low $step}
        if {$high eq "" || $step > $high} {set high $step}
    }
    return [list $low $high]
}

# Trim pin levels (trim3 trim2 trim1 trim0) for a two's-complement code k
proc measure::code_bits {k} {
    if {$k < -8 || $k > 7} {
        error "trim code $k out of range"
    }
    set value [expr {$k & 15}]
    return [list [expr {($value >> 3) & 1}] [expr {($value >> 2) & 1}] [expr {($value >> 1) & 1}] [expr {$value & 1}]]
}

# Run ngspice on a deck in a folder; the printed text, or an error. A failed
# measure named in may_fail is no error.
# Notes go to stderr and would split printed lines, so the two are kept apart.
proc measure::run_ngspice {folder deck {may_fail {}}} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set errors [file join $folder [file rootname [file tail $deck]].err]
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message]} {
        if {![file exists $log]} {
            error "ngspice did not run: $message"
        }
    }
    set text ""
    foreach file [list $log $errors] {
        set handle [open $file]
        append text [read $handle] "\n"
        close $handle
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR)\b} $line] || [regexp {(?i)timestep too small|singular matrix|simulation interrupted} $line]} {
            if {[regexp {(?i)measure\s+(\S+)} $line -> measure] && [lsearch -exact $may_fail [string tolower $measure]] >= 0} {
                continue
            }
            error "ngspice failed: $line (see $log)"
        }
    }
    if {![regexp {Doing analysis} $text]} {
        error "ngspice ran no analysis (see $log)"
    }
    return $text
}

# A transient schedule: each step is a dict of the signal values it moves to, its edge and its
# length in seconds, and a tag ("" for a step that is not judged). The first step is the rest
# state, held for its length. Every signal moves linearly over the step's edge and then holds.
# Returns a dict of PWL points for each signal, the judged windows as {tag from to} (the last
# WINDOW seconds of the step) and the stop time.
proc measure::schedule {steps names window} {
    if {![llength $steps]} {
        error "no steps"
    }
    set now [dict get [lindex $steps 0] length]
    set points [dict create]
    set windows {}
    set first [lindex $steps 0]
    foreach name $names {
        dict set points $name [list 0 [dict get $first $name]]
    }
    foreach step [lrange $steps 1 end] {
        set edge [dict get $step edge]
        set length [dict get $step length]
        if {$length <= $edge + $window} {
            error "step of $length s is not longer than its edge and window"
        }
        foreach name $names {
            set value [dict get $step $name]
            set last [lindex [dict get $points $name] end]
            if {$value != $last} {
                dict lappend points $name $now $last [expr {$now + $edge}] $value
            }
        }
        set now [expr {$now + $length}]
        if {[dict get $step tag] ne ""} {
            lappend windows [list [dict get $step tag] [expr {$now - $window}] $now]
        }
    }
    return [dict create points $points windows $windows stop $now]
}

# PWL points as a source's transient function, continuation lines of eight pairs
proc measure::pwl_source {points} {
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "PWL points come in pairs"
    }
    set lines {}
    set line {}
    foreach {time value} $points {
        lappend line [format %.6g $time] $value
        if {[llength $line] == 16} {
            lappend lines "+ $line"
            set line {}
        }
    }
    if {[llength $line]} {
        lappend lines "+ $line"
    }
    return "PWL(\n[join $lines \n])"
}

# The last row of a wrdata file written with wr_vecnames and wr_singlescale,
# as .nodeset lines for every node voltage (device-internal nodes, with a #
# in their names, and currents are left out)
proc measure::nodesets {text} {
    set lines [lmap line [split [string trim $text] "\n"] {string trim $line}]
    if {[llength $lines] < 2} {
        error "no settled values"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[lindex $names 0] ne "time" || [llength $names] != [llength $values]} {
        error "garbled settled values"
    }
    set result {}
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {[string first "#" $name] >= 0 || $name eq "time"} continue
        if {![measure::is_number $value]} {
            error "garbled value $value of $name"
        }
        lappend result ".nodeset v($name)=$value"
    }
    if {![llength $result]} {
        error "no node voltages among the settled values"
    }
    return $result
}

# Settle a circuit by a transient from en low, then run an analysis from that
# state: the circuit's line "Ven ens 0 ..." is the en source, low until 1 us in
# the transient and at vin in the analysis, which starts from .nodeset values
# of every node. Current loads (lines "Il... n+ n- value") rise only at 20 us,
# once the regulator is up: a current drawn from an output that is not yet
# regulated pulls it far below ground. Returns the analysis log's text; errors
# of the measures named in may_fail are let through.
proc measure::settle_and_run {folder name circuit control may_fail} {
    set lines [split $circuit "\n"]
    set index [lsearch -regexp $lines {^Ven\s+ens\s+0\s}]
    if {$index < 0} {
        error "no en source (Ven ens 0 ...) in the circuit"
    }
    set settle [lreplace $lines $index $index "Ven ens 0 dc 0 PWL(0 0 1u 0 1.01u {vdd})"]
    set settle [join [lmap line $settle {
        if {[regexp {^(Il\S*)\s+(\S+)\s+(\S+)\s+([^\s()]+)\s*$} $line -> load plus minus value]} {
            set line "$load $plus $minus dc 0 PWL(0 0 20u 0 21u $value)"
        }
        set line
    }] "\n"]
    set analysis [join [lreplace $lines $index $index "Ven ens 0 {vdd}"] "\n"]

    set values [file join $folder $name.settled.txt]
    set deck [file join $folder $name.settle.sp]
    set handle [open $deck w]
    puts $handle "$settle
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20n 50u 49.9u
wrdata $values all
.endc
.end"
    close $handle
    measure::run_ngspice $folder $deck
    set handle [open $values]
    set text [read $handle]
    close $handle

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "$analysis
* the settled state of the transient
[join [measure::nodesets $text] \n]
.control
$control
.endc
.end"
    close $handle
    return [measure::run_ngspice $folder $deck $may_fail]
}
