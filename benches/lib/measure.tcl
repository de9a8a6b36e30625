# BOBLET bench measurements

namespace eval measure {}

# A finite number as ngspice prints it
proc measure::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Stop with exit code 2 unless every environment variable in NAMES is set
proc measure::require_env {bench names} {
    global env
    set missing {}
    foreach name $names {
        if {![info exists env($name)]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        puts stderr "$bench: [join $missing {, }] [expr {[llength $missing] > 1 ? "are" : "is"}] not set"
        exit 2
    }
}

# Call ATTEMPT with each entry of SHUNTS appended, in turn, until one returns
# without an error, and return its result. An attempt rejects its shunt by
# raising an error that says why; the problems of every shunt make the error
# raised when none is accepted.
proc measure::try_shunts {bench shunts attempt} {
    if {![llength $shunts]} {
        error "no shunt to try"
    }
    set problems {}
    foreach shunt $shunts {
        if {![catch {{*}$attempt $shunt} result]} {
            return $result
        }
        lappend problems $result
        if {[llength $problems] < [llength $shunts]} {
            puts "$bench: $result; trying the next shunt"
        }
    }
    error [join $problems "; "]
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

# Margins of a loop gain swept in frequency: magnitudes in dB, phases in
# degrees as cph() unwraps them from the first point. In this sign convention
# a negative-feedback loop sits at 0 degrees at low frequency. Every 0 dB
# crossing is judged, with the margin 180 - |phase|, so a phase past -180 (or
# +180) degrees gives a negative margin. Returns a dict of phase_1hz,
# crossings ({frequency margin} pairs), pm and ugf (the worst crossing's
# margin and frequency), and gm, the least of -magnitude where the phase
# passes an odd multiple of 180 degrees below 0 dB ("" where it never does).
proc measure::loop_margins {frequencies magnitudes phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $magnitudes] != $count || [llength $phases] != $count} {
        error "the loop gain has no sweep to judge"
    }
    foreach f $frequencies m $magnitudes p $phases {
        if {![measure::is_number $f] || ![measure::is_number $m] || ![measure::is_number $p] || $f <= 0} {
            error "garbled loop gain point $f $m $p"
        }
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $frequencies $i] <= [lindex $frequencies [expr {$i - 1}]]} {
            error "the frequencies do not rise"
        }
    }
    if {[lindex $frequencies 0] > 1.0 || [lindex $frequencies end] < 1.0} {
        error "the sweep does not cover 1 Hz"
    }
    if {[lindex $magnitudes end] >= 0} {
        error "the loop gain is still above 0 dB at [lindex $frequencies end] Hz"
    }

    set phase_1hz ""
    set crossings {}
    set gm ""
    for {set i 1} {$i < $count} {incr i} {
        set f0 [lindex $frequencies [expr {$i - 1}]]
        set f1 [lindex $frequencies $i]
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]
        if {$phase_1hz eq "" && $f1 >= 1.0} {
            set phase_1hz [expr {$p0 + ($p1 - $p0)*log(1.0/$f0)/log($f1/$f0)}]
        }
        if {($m0 >= 0) != ($m1 >= 0)} {
            set t [expr {$m0/($m0 - $m1)}]
            set f [expr {exp(log($f0) + $t*(log($f1) - log($f0)))}]
            set phase [expr {$p0 + $t*($p1 - $p0)}]
            lappend crossings [list $f [expr {180.0 - abs($phase)}]]
        }
        set low [expr {min($p0, $p1)}]
        set high [expr {max($p0, $p1)}]
        for {set j [expr {int(ceil(($low - 180.0)/360.0))}]} {180.0 + 360.0*$j <= $high} {incr j} {
            set c [expr {180.0 + 360.0*$j}]
            if {$c <= $low || $p0 == $p1} continue
            set m [expr {$m0 + ($c - $p0)/($p1 - $p0)*($m1 - $m0)}]
            if {$m < 0 && ($gm eq "" || -$m < $gm)} {
                set gm [expr {-$m}]
            }
        }
    }
    if {![llength $crossings]} {
        error "the loop gain never crosses 0 dB"
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    return [dict create phase_1hz $phase_1hz crossings $crossings pm [lindex $worst 1] ugf [lindex $worst 0] gm $gm]
}

# Run ngspice on a deck in a folder; the printed text, or an error. A failed
# measure named in may_fail is no error.
# Notes go to stderr and would split printed lines, so the two are kept apart.
# ngspice can exit non-zero after it has printed figures, so a log alone is no
# sign of a good run.
proc measure::run_ngspice {folder deck {may_fail {}}} {
    set log [file join $folder [file rootname [file tail $deck]].log]
    set errors [file join $folder [file rootname [file tail $deck]].err]
    if {[catch {exec ngspice -b $deck > $log 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {error "ngspice exited with status [lindex $code 2] (see $log)"}
            CHILDKILLED {error "ngspice was stopped by [lindex $code 2] (see $log)"}
            default {error "ngspice did not run: $message"}
        }
    }
    set text ""
    foreach file [list $log $errors] {
        set handle [open $file]
        append text [read $handle] "\n"
        close $handle
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR)\y} $line] || [regexp {(?i)timestep too small|singular matrix|simulation interrupted} $line]} {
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

# Write DECK from TEXT with each string map of TRIES in turn and run it, until
# its timestep no longer collapses; the printed text as run_ngspice gives it.
# Any other failure, or a collapse on the last try, is an error at once.
# Each try is a list of {word value} pairs, so {METHOD gear RELTOL 1e-4}
# turns "option method=METHOD" into "option method=gear".
proc measure::run_tries {folder deck text tries {may_fail {}}} {
    if {![llength $tries]} {
        error "no settings to run [file tail $deck] with"
    }
    set name [file rootname [file tail $deck]]
    foreach try $tries {
        set handle [open $deck w]
        puts $handle [string map $try $text]
        close $handle
        if {![catch {measure::run_ngspice $folder $deck $may_fail} result]} {
            return $result
        }
        if {$try eq [lindex $tries end] || ![measure::collapsed $folder $name]} {
            error $result
        }
        set settings [join [lmap {word value} $try {string cat [string tolower $word] " " $value}] ", "]
        puts "$name: the timestep collapsed with $settings, run again"
    }
}

# Whether the last run of deck NAME in FOLDER stopped on a collapsed timestep
proc measure::collapsed {folder name} {
    set text ""
    foreach part {log err} {
        if {![catch {open [file join $folder $name.$part]} handle]} {
            append text [read $handle]
            close $handle
        }
    }
    return [regexp -nocase {timestep too small} $text]
}

# One row of a wrdata file written with wr_vecnames and wr_singlescale, as
# .nodeset lines for every node voltage (device-internal nodes, with a # in
# their names, currents and a copy of the scale are left out). The row is the
# last one, or the one
# whose scale (time, or a swept value) lies nearest AT.
proc measure::nodesets {text {at ""}} {
    set lines [lmap line [split [string trim $text] "\n"] {string trim $line}]
    if {[llength $lines] < 2} {
        error "no settled values"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set row [lindex $lines end]
    if {$at ne ""} {
        set best ""
        foreach line [lrange $lines 1 end] {
            set scale [lindex [regexp -all -inline {\S+} $line] 0]
            if {![measure::is_number $scale]} {
                error "garbled scale value $scale"
            }
            if {$best eq "" || abs($scale - $at) < $best} {
                set best [expr {abs($scale - $at)}]
                set row $line
            }
        }
    }
    set values [regexp -all -inline {\S+} $row]
    if {[llength $names] != [llength $values] || [llength $names] < 2} {
        error "garbled settled values"
    }
    set result {}
    foreach name [lrange $names 1 end] value [lrange $values 1 end] {
        if {[string first "#" $name] >= 0 || $name eq [lindex $names 0]} continue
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

# One column of a wrdata file written with wr_vecnames and wr_singlescale, as
# {scale value} pairs in the order written
proc measure::column {text name} {
    set lines [lmap line [split [string trim $text] "\n"] {string trim $line}]
    if {[llength $lines] < 2} {
        error "no values of $name"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set index [lsearch -exact [lrange $names 1 end] $name]
    if {$index < 0} {
        error "no column $name"
    }
    incr index
    set rows {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set scale [lindex $words 0]
        set value [lindex $words $index]
        if {[llength $words] != [llength $names] || ![measure::is_number $scale] || ![measure::is_number $value]} {
            error "garbled row '[string range $line 0 60]'"
        }
        lappend rows [list $scale $value]
    }
    return $rows
}

# The values of a sweep at the given scale points, each of which must be there
proc measure::at_points {rows points} {
    set values {}
    foreach point $points {
        set found ""
        foreach row $rows {
            lassign $row scale value
            if {abs($scale - $point) <= 1e-6*max(1.0, abs($point))} {
                set found $value
            }
        }
        if {$found eq ""} {
            error "the sweep did not reach $point"
        }
        lappend values $found
    }
    return $values
}

# The lines by which ngspice says that an operating point needed its fallbacks.
# Source stepping and the transient operating point start again from zero, so
# what they find need not be the state the sweep followed.
proc measure::fallbacks {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {(?i)source stepping|transient op|gmin stepping failed} $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# The nodesets of a copy at the same operating point: for each pair {a b} of
# TWIN, node b, and every node inside instance b, gets the value of its match
# in a
proc measure::twin_nodesets {nodesets twin} {
    if {[llength $twin] % 2} {
        error "twin nodes come in pairs"
    }
    set result $nodesets
    foreach line $nodesets {
        if {![regexp {^\.nodeset v\(([^)]+)\)=(\S+)$} $line -> node value]} {
            error "garbled nodeset '$line'"
        }
        foreach {from to} $twin {
            if {$node eq $from} {
                lappend result ".nodeset v($to)=$value"
            } elseif {[string match $from.* $node]} {
                lappend result ".nodeset v($to[string range $node [string length $from] end])=$value"
            }
        }
    }
    return $result
}

# A deck's circuit and its .control section, split apart; .include paths are
# made absolute, and the netlist and the corner's header are included last so
# that their parameters win
proc measure::deck_parts {file netlist header} {
    set handle [open $file]
    set lines [split [read $handle] "\n"]
    close $handle
    set start [lsearch -regexp $lines {^\s*\.control\s*$}]
    set stop [lsearch -regexp $lines {^\s*\.endc\s*$}]
    if {$start < 1 || $stop < $start} {
        error "$file has no .control section"
    }
    set circuit {}
    foreach line [lrange $lines 0 [expr {$start - 1}]] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join [file dirname $file] $path]]"
        }
        lappend circuit $line
    }
    lappend circuit ".include $netlist" ".include $header"
    return [list [join $circuit "\n"] [join [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]] "\n"]]
}

# Settle a circuit by a transient from en low, then run an analysis from that
# state: the circuit's line "Ven ens 0 ..." is the en source, low until 1 us in
# the transient and at vin in the analysis, which starts from .nodeset values
# of every node, taken 40 us after power-up (start-up takes up to 31 us at
# slow_cold). Current loads (lines "Il... n+ n- value") rise at 12 us, once
# the regulator is up: a current drawn from an output that is not yet
# regulated pulls it far below ground. Returns the analysis log's text; errors
# of the measures named in may_fail are let through.
# The analysis first prints
# the operating point of node OUTPUT as vout_op_v, which must lie within 1 % of
# the settled value. Lines between "* twin" and "* twin end" are left out of
# the transient: they are a copy at the same operating point, whose nodes take
# the values of the nodes that TWIN pairs with them.
proc measure::settle_and_run {folder name circuit control may_fail output {twin {}}} {
    set lines [split $circuit "\n"]
    set index [lsearch -regexp $lines {^Ven\s+ens\s+0\s}]
    if {$index < 0} {
        error "no en source (Ven ens 0 ...) in the circuit"
    }
    set settle {}
    set inside 0
    foreach line [lreplace $lines $index $index "Ven ens 0 dc 0 PWL(0 0 1u 0 1.01u {vdd})"] {
        if {[regexp {^\*\s*twin\s+end\s*$} $line]} {
            set inside 0
            continue
        }
        if {[regexp {^\*\s*twin\y} $line]} {
            set inside 1
            continue
        }
        if {$inside} continue
        if {[regexp {^(Il\S*)\s+(\S+)\s+(\S+)\s+([^\s()]+)\s*$} $line -> load plus minus value]} {
            set line "$load $plus $minus dc 0 PWL(0 0 12u 0 13u $value)"
        }
        lappend settle $line
    }
    if {$inside} {
        error "a \"* twin\" block without its \"* twin end\""
    }
    set analysis [join [lreplace $lines $index $index "Ven ens 0 {vdd}"] "\n"]

    # run the settling transient with the sign-off's gear, and again with
    # trap where gear's timestep collapses at a Schmitt trigger's edge
    set values [file join $folder $name.settled.txt]
    measure::run_tries $folder [file join $folder $name.settle.sp] "[join $settle \n]
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=METHOD
save allv
tran 20n 40u 39.9u 0.5u
wrdata $values all
.endc
.end" {{METHOD gear} {METHOD trap}}
    set handle [open $values]
    set text [read $handle]
    close $handle
    file delete $values
    set nodesets [measure::nodesets $text]
    set settled ""
    foreach line $nodesets {
        if {[regexp "^\\.nodeset v\\([string map {. \\.} $output]\\)=(\\S+)$" $line -> settled]} break
    }
    if {$settled eq ""} {
        error "no settled value of $output"
    }

    # With the sign-off's shunt of 1e12 ohm the first Newton step from these
    # nodesets can give NaN at every node, and ngspice's fallbacks then take
    # minutes and stop with the servo still in reset (slow_cold, full range,
    # no load: 1.149 V against 1.201 V) or fail. A 1e15 ohm shunt converges
    # there at once and reads the same loop where both converge, so it is
    # tried first. Which shunt converges moves from point to point (slow_cold,
    # low range, 2 mA: 1e13 and 1e16 ohm do, 1e12, 1e14 and 1e15 do not), so
    # 1e16 ohm comes next and the sign-off's own shunt last.
    set deck [file join $folder $name.sp]
    set analysis "$analysis
* the settled state of the transient
[join [measure::twin_nodesets $nodesets $twin] \n]"
    return [measure::try_shunts $name {{option rshunt=1e15} {option rshunt=1e16} {}} \
        [list measure::settled_op $folder $deck $analysis $control $may_fail $output $settled]]
}

# Run the analysis deck of settle_and_run with SHUNT before its op, and
# return its log's text if the op puts OUTPUT within 1 % of SETTLED
proc measure::settled_op {folder deck analysis control may_fail output settled shunt} {
    set handle [open $deck w]
    puts $handle "$analysis
.control
set num_threads=1
$shunt
op
let settle_output = v($output)
echo vout_op_v = \$&settle_output
$control
.endc
.end"
    close $handle
    set text [measure::run_ngspice $folder $deck $may_fail]
    set op [measure::figure [measure::figures $text] vout_op_v]
    if {abs($op - $settled) > 0.01*abs($settled) + 1e-3} {
        error "the operating point puts $output at $op V, not at the settled $settled V"
    }
    return $text
}

# Check that an operating point holds: each figure named in LIMITS (name and
# largest magnitude, in pairs) must be in FIGURES, a number, and within its
# limit. The first that is missing, garbled or beyond its limit raises an error
# that names it.
proc measure::held {figures limits} {
    foreach {name limit} $limits {
        if {![dict exists $figures $name]} {
            error "no $name"
        }
        set value [dict get $figures $name]
        if {![measure::is_number $value]} {
            error "garbled $name: $value"
        }
        if {abs($value) > $limit} {
            error "the operating point does not hold: $name is $value (at most $limit in magnitude)"
        }
    }
}

# A PWL source text for a level that starts at INITIAL and moves to each
# {time value} of EVENTS in turn, in EDGE seconds; events must be in time order
# and at least EDGE apart
proc measure::pwl {initial events edge} {
    if {![measure::is_number $initial] || ![measure::is_number $edge] || $edge <= 0} {
        error "a level needs a numeric start and a positive edge"
    }
    set points [list 0 [format %.9g $initial]]
    set last -1.0
    set level $initial
    foreach event $events {
        if {[llength $event] != 2} {
            error "garbled event '$event'"
        }
        lassign $event time value
        if {![measure::is_number $time] || ![measure::is_number $value]} {
            error "garbled event '$event'"
        }
        if {$time < $last + $edge || $time <= 0} {
            error "event at $time comes before the last edge has ended"
        }
        lappend points [format %.9g $time] [format %.9g $level] [format %.9g [expr {$time + $edge}]] [format %.9g $value]
        set level $value
        set last $time
    }
    return "PWL([join $points { }])"
}

# The level of a settling waveform at time AT and its drift, the change over
# the SPAN before it: {value drift}; ROWS are {time value} pairs in time order,
# read by linear interpolation, and AT - SPAN must lie inside them
proc measure::plateau {rows at span} {
    if {$span <= 0} {
        error "the drift span must be positive"
    }
    set values {}
    foreach point [list [expr {$at - $span}] $at] {
        set found ""
        set previous ""
        foreach row $rows {
            lassign $row time value
            if {![measure::is_number $time] || ![measure::is_number $value]} {
                error "garbled row '$row'"
            }
            if {$previous ne ""} {
                lassign $previous t0 v0
                if {$time < $t0} {
                    error "rows out of time order at $time"
                }
                if {$point >= $t0 && $point <= $time} {
                    set found [expr {$time > $t0 ? $v0 + ($value - $v0)*($point - $t0)/($time - $t0) : $value}]
                    break
                }
            }
            set previous $row
        }
        if {$found eq ""} {
            error "the waveform does not reach [format %.4g $point] s"
        }
        lappend values $found
    }
    lassign $values before level
    return [list $level [expr {$level - $before}]]
}

# Whether a MOS of the OTA counts in its saturation margin: {d g s b} nets.
# Left out are devices with a drain, source or gate on one of the IDLE nets
# (an extracted netlist may name either end of the channel as the drain) and
# dummies, whose drain and source are one net.
proc measure::judged_device {nets idle} {
    if {[llength $nets] != 4} {
        error "garbled nets '$nets'"
    }
    lassign $nets drain gate source
    if {$drain eq $source} {
        return 0
    }
    foreach net [list $drain $gate $source] {
        if {$net in $idle} {
            return 0
        }
    }
    return 1
}
