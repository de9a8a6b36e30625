#!/usr/bin/env tclsh
# BOBLET stability from the Tian probe

source [file join [file dirname [info script]] lib measure.tcl]

measure::require_env stab {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set folder $env(SIGNOFF_DIR)
set deck [file normalize [file join [file dirname [info script]] stab.sp]]
set loop [file join $folder stab.loop.txt]

# copy b sits at the operating point of copy a, so only copy a is settled
set twin {xa xb pda pdb vsa vsb ibias ibiasb vref vrefb vrefs vrefsb}

# sweep the loop gain from the settled state
puts "stab: loop gain from the state 40 us after power-up"
if {[catch {
    lassign [measure::deck_parts $deck $env(SIGNOFF_NETLIST) $env(SIGNOFF_HEADER)] circuit control
    append control "\nset wr_vecnames\nset wr_singlescale\nwrdata $loop tm tp"
    set log [measure::settle_and_run $folder stab $circuit $control {} vsa $twin]
    set vout [measure::figure [measure::figures $log] vout_op_v]
    set handle [open $loop]
    set text [read $handle]
    close $handle
    set frequencies [lmap row [measure::column $text tm] {lindex $row 0}]
    set magnitudes [lmap row [measure::column $text tm] {lindex $row 1}]
    set phases [lmap row [measure::column $text tp] {lindex $row 1}]
    set margins [measure::loop_margins $frequencies $magnitudes $phases]
} message]} {
    puts stderr "stab: $message"
    exit 1
}

# A loop judged away from regulation says nothing about the regulator: the
# operating point must sit within the accuracy row's 2 % of 1.200 V.
if {abs($vout/1.2 - 1.0) > 0.02} {
    puts stderr "stab: the operating point puts vout at $vout V, not within 2 % of 1.200 V"
    exit 1
}

foreach crossing [dict get $margins crossings] {
    lassign $crossing f pm
    puts "stab: 0 dB at [format %.4g $f] Hz, margin [format %.2f $pm] deg"
}
puts "pm_deg = [dict get $margins pm]"
puts "ugf_hz = [dict get $margins ugf]"
puts "phase_1hz_deg = [dict get $margins phase_1hz]"
puts "crossings = [llength [dict get $margins crossings]]"
puts "dc_gain_db = [lindex $magnitudes 0]"
puts "vout_op_v = $vout"
if {[dict get $margins gm] ne ""} {
    puts "gm_db = [dict get $margins gm]"
} else {
    puts "stab: no -180 degree crossing below 0 dB, so no gain margin"
}
