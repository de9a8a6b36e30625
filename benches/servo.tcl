#!/usr/bin/env tclsh
# BOBLET current amplifier balance after the servo

source [file join [file dirname [info script]] lib measure.tcl]

measure::require_env servo {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set root [file normalize [file join [file dirname [info script]] ..]]
set bench $root/benches/blocks/servo_tb.sp

# Find the push output and the servo device by their nets, since an extracted
# block has its devices renumbered and split into fingers. Either end of a
# channel may be named the drain, and dummies are left out.
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
if {[catch {measure::subckt_devices $netlist boblet_diff} devices]} {
    puts stderr "servo: $devices"
    exit 1
}
set kinds {
    push sg13_hv_pmos pd2 {pg vin}
    servo sg13_hv_nmos sv {pd2 ssv}
}
set probes {}
foreach {kind model gate ends} $kinds {
    set found 0
    foreach device $devices {
        lassign $device name type nets
        if {$type ne $model || ![measure::judged_device $nets {}]} continue
        lassign $nets drain on source
        if {$on ne $gate || [lsort [list $drain $source]] ne [lsort $ends]} continue
        lappend probes [measure::device_path xdiff $name $model]
        incr found
    }
    if {!$found} {
        puts stderr "servo: no $kind device ($model, gate $gate, channel [join $ends { to }]) in boblet_diff"
        exit 1
    }
    puts "servo: $found $kind device(s)"
}

# add the probes to the deck: saved, and printed at the operating point
if {[catch {
    lassign [measure::deck_parts $bench $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER)] circuit control
} message]} {
    puts stderr "servo: $message"
    exit 1
}
set vectors [join [lmap path $probes {string cat "$path\[vds\] $path\[vdss\]"}] " "]
set lines {}
set saved 0
set printed 0
foreach line [split $control "\n"] {
    if {[regexp {^\s*save\s} $line]} {
        append line " $vectors"
        incr saved
    }
    lappend lines $line
    if {[regexp {^\s*op\s*$} $line]} {
        lappend lines "print $vectors"
        incr printed
    }
}
if {$saved != 1 || $printed != 1} {
    puts stderr "servo: $bench needs one save line and one op line in its .control section"
    exit 1
}
# Run, and take the figures only from an operating point that holds still:
# its transient must move pg's current by under 10 nA and Vout by under 0.1 mV
# in 2 us. With the sign-off's 1e12 ohm shunt a seed's operating point can fail
# (timestep too small in ngspice's transient fallback), and with 1e15 ohm
# another seed's can land off its equilibrium (pg drifting 210 nA), so the deck
# runs with the first and then the second until one holds. Vout's limit
# catches a point off its equilibrium that moves pg's current only slowly
# (design notes, operating point off its equilibrium in servo_blk); good points
# move Vout by 0.01 mV or less.
set deck [file join $env(SIGNOFF_DIR) servo.sp]
set drift_limits {pg_drift_na 10 vout_drift_mv 0.1}
proc held_op {deck circuit lines probes drift_limits shunt} {
    global env
    set handle [open $deck w]
    puts $handle "$circuit\n.control\n[string map [list "\nop\n" "\n$shunt\nop\n"] "\n[join $lines \n]\n"].endc\n.end"
    close $handle
    puts "servo: running $deck [expr {$shunt eq "" ? "with the sign-off's shunt" : "with a 1e15 ohm shunt"}]"
    set text [measure::run_ngspice $env(SIGNOFF_DIR) $deck]
    set values [measure::figures $text]
    set triples [lmap path $probes {
        set key [string tolower $path]
        list $path [measure::figure $values "$key\[vds\]"] [measure::figure $values "$key\[vdss\]"]
    }]
    set figures {}
    foreach name {pg_net_ua vout_v pg_drift_na vout_drift_mv} {
        lappend figures $name [measure::figure $values $name]
    }
    measure::held $figures $drift_limits
    return [list [measure::least_margin $triples] $figures]
}
if {[catch {
    measure::try_shunts servo {{} {option rshunt=1e15}} \
        [list held_op $deck $circuit $lines $probes $drift_limits]
} result]} {
    puts stderr "servo: $result"
    exit 1
}
lassign $result least figures
lassign $least margin device
puts "servo: least margin at $device"
foreach {name value} $figures {
    puts "$name = $value"
}
puts "diff_sat_mv = $margin"
