# Tests of the bench measurements

package require tcltest
namespace import ::tcltest::*

# scratch files go to a folder of their own, never the working directory
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] boblet-measure-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib measure.tcl]

# numbers to six digits, words as they are
proc rounded {values} {
    lmap value $values {
        if {[string is double -strict $value]} {format %.6g $value} else {set value}
    }
}

# subcircuit devices
set netlist {* a netlist
.subckt boblet_ota vin vss inp inn out vbp swg
XMa1 da inp tail vin sg13_hv_pmos w=20u l=1u ng=4
XMo1 out da vss vss sg13_hv_nmos
+ w=2u l=4u ng=1
R1 a b 1k
XC1 a b cap_cmim w=1u l=1u
.ends boblet_ota
.subckt boblet_pass vin vss vout pg swg pu
XMp0 vout pg vin vin sg13_hv_pmos w=300u l=0.5u ng=30
.ends
}

test devices-1 {only the MOS of the named cell, with their nets} {
    measure::subckt_devices $netlist boblet_ota
} {{xma1 sg13_hv_pmos {da inp tail vin}} {xmo1 sg13_hv_nmos {out da vss vss}}}

test devices-2 {another cell of the same text} {
    measure::subckt_devices $netlist boblet_pass
} {{xmp0 sg13_hv_pmos {vout pg vin vin}}}

test devices-3 {a missing cell fails} -body {
    measure::subckt_devices $netlist boblet_diff
} -returnCodes error -match glob -result {no subcircuit boblet_diff*}

test path-1 {the model instance inside the kit wrapper} {
    measure::device_path xa.xota xma1 sg13_hv_pmos
} {@n.xa.xota.xma1.nsg13_hv_pmos}

# saturation margins
test margin-1 {least margin in mV, first of two} {
    rounded [measure::least_margin {{m1 0.30 0.10} {m2 0.50 0.10}}]
} {200 m1}

test margin-2 {least margin in mV, second of two} {
    rounded [measure::least_margin {{m1 0.50 0.10} {m2 0.30 0.10}}]
} {200 m2}

test margin-3 {a device in triode gives a negative margin} {
    rounded [lindex [measure::least_margin {{m1 0.05 0.15} {m2 0.50 0.10}}] 0]
} {-100}

test margin-4 {an unreadable value fails} -body {
    measure::least_margin {{m1 nan 0.1}}
} -returnCodes error -match glob -result {device m1: unreadable*}

test margin-5 {no devices fails} -body {
    measure::least_margin {}
} -returnCodes error -result {no devices to judge}

# printed figures
test figures-1 {name = value lines, other lines ignored} {
    set values [measure::figures "Doing analysis\nout_1 = 1.25e+00\ntext = word\n  tdb = -3.5\n"]
    list [dict get $values out_1] [dict get $values tdb] [dict exists $values text]
} {1.25e+00 -3.5 0}

test figures-2 {a missing figure fails} -body {
    measure::figure [measure::figures "a = 1\n"] b
} -returnCodes error -result {the simulation printed no b}

test figures-3 {a garbled value is no figure} -body {
    measure::figure [measure::figures "tdb = nan\n"] tdb
} -returnCodes error -result {the simulation printed no tdb}

test figures-4 {a measure's window after the number} {
    set values [measure::figures "v1                  =  1.211545e+00 from=  2.700000e-05 to=  3.000100e-05\n"]
    dict get $values v1
} {1.211545e+00}

test figures-5 {other text after the number is no figure} -body {
    measure::figure [measure::figures "v1 = 1.2 volts\n"] v1
} -returnCodes error -result {the simulation printed no v1}

# trim search
test pick-1 {the code nearest the target, above} {
    rounded [measure::pick_code {-1 1.190 0 1.203 1 1.215} 1.2]
} {0 0.25}

test pick-2 {the code nearest the target, below, in the other order} {
    lindex [measure::pick_code {1 1.203 0 1.190 -1 1.215} 1.2] 0
} {1}

test pick-3 {no codes fails} -body {
    measure::pick_code {} 1.2
} -returnCodes error -result {no trim codes measured}

test worst-1 {largest error either side, low one last} {
    rounded [measure::worst_error_pct {1.206 1.2 1.176} 1.2]
} {2}

test worst-2 {largest error either side, high one last} {
    rounded [measure::worst_error_pct {1.176 1.2 1.227} 1.2]
} {2.25}

test worst-3 {no outputs fails} -body {
    measure::worst_error_pct {} 1.2
} -returnCodes error -result {no outputs measured}

test steps-1 {steps of 1 % and 2 % between codes} {
    rounded [measure::steps_pct {-1 1.188 0 1.200 1 1.224} 1.2 -1 1]
} {1 2}

test steps-2 {a falling step is negative} {
    rounded [lindex [measure::steps_pct {-1 1.212 0 1.200 1 1.224} 1.2 -1 1] 0]
} {-1}

test steps-3 {a missing code fails} -body {
    measure::steps_pct {-1 1.188 1 1.224} 1.2 -1 1
} -returnCodes error -result {no output for code 0}

# settled state as nodesets
set settled " time            en              xdut.pg         n.xdut.xm1.nsg13#DI vin#branch
 4.990000e-05  3.300000e+00  2.710000e+00  1.000000e+00  -1.0e-03
 5.000000e-05  3.300000e+00  2.620000e+00  1.100000e+00  -1.1e-03
"

test nodesets-1 {the last row, node voltages only} {
    measure::nodesets $settled
} {{.nodeset v(en)=3.300000e+00} {.nodeset v(xdut.pg)=2.620000e+00}}

test nodesets-2 {a header alone fails} -body {
    measure::nodesets " time en\n"
} -returnCodes error -result {no settled values}

test nodesets-3 {a short row fails} -body {
    measure::nodesets " time en xdut.pg\n 5e-05 3.3\n"
} -returnCodes error -result {garbled settled values}

test nodesets-4 {a garbled value fails} -body {
    measure::nodesets " time en\n 5e-05 nan\n"
} -returnCodes error -result {garbled value nan of en}

test nodesets-5 {the row nearest a time, not the last} {
    measure::nodesets $settled 4.99e-05
} {{.nodeset v(en)=3.300000e+00} {.nodeset v(xdut.pg)=2.710000e+00}}

test nodesets-6 {a copy of the scale is no node} {
    measure::nodesets " time time vsns\n 1e-05 1e-05 1.2\n"
} {{.nodeset v(vsns)=1.2}}

test twin-1 {the twin's nodes take the values of their matches} {
    measure::twin_nodesets {{.nodeset v(pda)=1.2} {.nodeset v(xa.pg)=2.5} {.nodeset v(xab)=3}} {pda pdb xa xb}
} {{.nodeset v(pda)=1.2} {.nodeset v(xa.pg)=2.5} {.nodeset v(xab)=3} {.nodeset v(pdb)=1.2} {.nodeset v(xb.pg)=2.5}}

test twin-2 {an odd list of pairs fails} -body {
    measure::twin_nodesets {{.nodeset v(a)=1}} {a}
} -returnCodes error -result {twin nodes come in pairs}

test twin-3 {a garbled nodeset fails} -body {
    measure::twin_nodesets {{.ic v(a)=1}} {a b}
} -returnCodes error -match glob -result {garbled nodeset*}

# swept values
set swept " v-sweep         v(vsns)         vin
 0.000000e+00    1.206000e+00    3.3
 5.000000e-01    1.195000e+00    3.6
 1.000000e+00    1.194000e+00    3.6
"

test column-1 {one column against the scale} {
    measure::column $swept v(vsns)
} {{0.000000e+00 1.206000e+00} {5.000000e-01 1.195000e+00} {1.000000e+00 1.194000e+00}}

test column-2 {a missing column fails} -body {
    measure::column $swept v(vout)
} -returnCodes error -result {no column v(vout)}

test column-3 {a short row fails} -body {
    measure::column " v-sweep v(vsns)\n 0 1.2\n 1\n" v(vsns)
} -returnCodes error -match glob -result {garbled row*}

test column-4 {a header alone fails} -body {
    measure::column " v-sweep v(vsns)\n" v(vsns)
} -returnCodes error -result {no values of v(vsns)}

test points-1 {values at the asked points, in their order} {
    measure::at_points [measure::column $swept v(vsns)] {1 0}
} {1.194000e+00 1.206000e+00}

test points-2 {a point the sweep never reached fails} -body {
    measure::at_points [measure::column $swept v(vsns)] {0.25}
} -returnCodes error -result {the sweep did not reach 0.25}

test fallbacks-1 {gmin stepping that succeeds is no fallback} {
    measure::fallbacks "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} {}

test fallbacks-2 {failed gmin stepping and the transient operating point are} {
    llength [measure::fallbacks "Warning: Dynamic gmin stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"]
} {3}

# loop gain margins: magnitude falling 20 dB a decade through 0 dB at 1 MHz
# (straight in log f), with the given phases at each point
proc loop {phases {frequencies {1 1e5 1e6 1e7}} {magnitudes {100 20 0.000001 -20}}} {
    measure::loop_margins $frequencies $magnitudes $phases
}

test loop-1 {the crossing's frequency and margin} {
    set margins [loop {0 -100 -120 -140}]
    rounded [list [dict get $margins ugf] [dict get $margins pm] [dict get $margins phase_1hz]]
} {1e+06 60 0}

test loop-2 {a phase past -180 degrees gives a negative margin} {
    rounded [dict get [loop {0 -190 -200 -210}] pm]
} {-20}

test loop-3 {a phase lead is measured from +180 degrees} {
    rounded [dict get [loop {0 40 30 20}] pm]
} {150}

test loop-4 {the phase at 1 Hz of a loop that is not minimum-phase} {
    rounded [dict get [loop {-178 -100 -120 -140}] phase_1hz]
} {-178}

test loop-5 {the phase at 1 Hz between two points} {
    rounded [dict get [loop {-10 -100 -120 -140} {0.1 1e5 1e6 1e7}] phase_1hz]
} {-25}

# two crossings: down at 1 kHz, up at 10 kHz, down again at 1 MHz
set frequencies {1 1e2 1e3 1e4 1e5 1e6 1e7}
set magnitudes {40 20 0 -10 10 0 -20}
test loop-6 {every crossing is judged, the worst one later} {
    set margins [measure::loop_margins $frequencies $magnitudes {0 -20 -40 -60 -80 -150 -170}]
    rounded [list [llength [dict get $margins crossings]] [dict get $margins pm] [dict get $margins ugf]]
} {3 30 1e+06}

test loop-7 {every crossing is judged, the worst one first} {
    set margins [measure::loop_margins $frequencies $magnitudes {0 -120 -170 -90 -80 -60 -70}]
    rounded [list [dict get $margins pm] [dict get $margins ugf]]
} {10 1000}

test loop-8 {the gain margin where the phase passes -180 degrees below 0 dB} {
    rounded [dict get [loop {0 -100 -120 -200}] gm]
} {15}

test loop-9 {no gain margin where the phase never reaches -180 degrees} {
    dict get [loop {0 -100 -120 -140}] gm
} {}

test loop-10 {a loop gain that never crosses 0 dB fails} -body {
    measure::loop_margins {1 10 100} {-1 -2 -3} {0 -10 -20}
} -returnCodes error -result {the loop gain never crosses 0 dB}

test loop-11 {a loop gain above 0 dB at the end of the sweep fails} -body {
    measure::loop_margins {1 10 100} {20 10 1} {0 -10 -20}
} -returnCodes error -match glob -result {the loop gain is still above 0 dB*}

test loop-12 {a sweep that starts above 1 Hz fails} -body {
    measure::loop_margins {10 100 1000} {20 0.5 -20} {0 -10 -20}
} -returnCodes error -result {the sweep does not cover 1 Hz}

test loop-13 {a garbled point fails} -body {
    measure::loop_margins {1 10 100} {20 nan -20} {0 -10 -20}
} -returnCodes error -match glob -result {garbled loop gain point*}

test loop-14 {unequal lists fail} -body {
    measure::loop_margins {1 10 100} {20 -20} {0 -10 -20}
} -returnCodes error -result {the loop gain has no sweep to judge}

# ngspice runs, through a stand-in on PATH that prints a log and exits with
# STANDIN_STATUS; a deck that holds the word collapse stops as a collapsed
# transient does
set bin [makeDirectory bin]
set standin [makeFile "#!/bin/sh
echo 'Doing analysis at TEMP = 27.000000'
if \[ -f \"\$2\" \] && grep -q collapse \"\$2\"; then
    echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node \"vref\"' >&2
    exit 1
fi
echo \"\${STANDIN_TEXT:-vout_v = 1.2}\"
exit \${STANDIN_STATUS:-0}" ngspice $bin]
file attributes $standin -permissions 0755
set runs [makeDirectory runs]
set path $env(PATH)

proc stand_in {status text {may_fail {}}} {
    global env bin runs path
    set env(PATH) "$bin:$path"
    set env(STANDIN_STATUS) $status
    set env(STANDIN_TEXT) $text
    try {
        measure::run_ngspice $runs [file join $runs deck.sp] $may_fail
    } finally {
        set env(PATH) $path
    }
}

test run-1 {a clean run gives its printed text} {
    dict get [measure::figures [stand_in 0 "vout_v = 1.2"]] vout_v
} {1.2}

test run-2 {a non-zero exit fails though the log holds figures} -body {
    stand_in 1 "vout_v = 1.2"
} -returnCodes error -match glob -result {ngspice exited with status 1 *}

test run-3 {an error in the log fails with a zero exit} -body {
    stand_in 0 "doAnalyses: TRAN:  Timestep too small"
} -returnCodes error -match glob -result {ngspice failed: *Timestep too small*}

test run-4 {a failed measure that may fail is let through} {
    string match "*out of interval*" [stand_in 0 "Error: measure  f180  when(WHEN) : out of interval" f180]
} {1}

test run-5 {any other failed measure fails} -body {
    stand_in 0 "Error: measure  ugf  when(WHEN) : out of interval" f180
} -returnCodes error -match glob -result {ngspice failed: *ugf*}

# decks run again where the timestep collapses
proc tries {tries {status 0} {folder ""}} {
    global env runs path bin
    set env(PATH) [expr {$folder eq "" ? "$bin:$path" : $folder}]
    set env(STANDIN_STATUS) $status
    set env(STANDIN_TEXT) "vout_v = 1.2"
    try {
        measure::run_tries $runs [file join $runs tries.sp] "* tries\n* METHOD at RELTOL" $tries
    } finally {
        set env(PATH) $path
    }
}

# the deck as its last try wrote it
proc last_deck {} {
    global runs
    set handle [open [file join $runs tries.sp]]
    set text [string trim [read $handle]]
    close $handle
    return $text
}

test tries-1 {a deck that runs at once keeps its first settings} {
    set text [tries {{METHOD gear RELTOL 1e-4} {METHOD trap RELTOL 1e-4}}]
    list [dict get [measure::figures $text] vout_v] [last_deck]
} {1.2 {* tries
* gear at 1e-4}}

test tries-2 {a collapsed deck runs again with the next settings} {
    set text [tries {{METHOD collapse RELTOL 1e-3} {METHOD gear RELTOL 1e-4}}]
    list [dict get [measure::figures $text] vout_v] [last_deck]
} {1.2 {* tries
* gear at 1e-4}}

test tries-3 {another failure on the first try fails at once} {
    set code [catch {tries {{METHOD gear RELTOL 1e-4} {METHOD trap RELTOL 1e-4}} 1} message]
    list $code [string match {ngspice exited with status 1 *} $message] [last_deck]
} {1 1 {* tries
* gear at 1e-4}}

test tries-4 {a deck that collapses on every try fails after the last} {
    set code [catch {tries {{METHOD collapse RELTOL 1e-3} {METHOD collapse RELTOL 1e-4}}} message]
    list $code [string match {ngspice exited with status 1 *} $message] [last_deck]
} {1 1 {* tries
* collapse at 1e-4}}

test tries-5 {a missing ngspice fails at once, after a collapsed run} {
    catch {tries {{METHOD collapse RELTOL 1e-3}}}
    set code [catch {tries {{METHOD gear RELTOL 1e-4} {METHOD trap RELTOL 1e-4}} 0 [makeDirectory empty]} message]
    list $code [string match {ngspice did not run: *} $message] [last_deck]
} {1 1 {* tries
* gear at 1e-4}}

test tries-6 {a log that ngspice never wrote is no collapse} {
    measure::collapsed $runs nothing
} {0}

test tries-7 {no settings fail} -body {
    tries {}
} -returnCodes error -result {no settings to run tries.sp with}


# levels as PWL sources
test pwl-1 {each event holds the last level, then moves in one edge} {
    measure::pwl 0 {{1e-6 1} {3e-6 0.5}} 1e-8
} {PWL(0 0 1e-06 0 1.01e-06 1 3e-06 1 3.01e-06 0.5)}

test pwl-2 {no events: a flat level} {
    measure::pwl 3.3 {} 1e-8
} {PWL(0 3.3)}

test pwl-3 {events out of order fail} -body {
    measure::pwl 0 {{3e-6 1} {1e-6 0}} 1e-8
} -returnCodes error -match glob -result {event at 1e-6 comes before*}

test pwl-4 {a garbled event fails} -body {
    measure::pwl 0 {{1e-6}} 1e-8
} -returnCodes error -match glob -result {garbled event*}

# plateau level and drift
set ramp {{0 1.0} {1e-6 1.1} {2e-6 1.2} {4e-6 1.2}}
test plateau-1 {level and drift of a settled end, interpolated} {
    rounded [measure::plateau $ramp 3e-6 1e-6]
} {1.2 0}

test plateau-2 {a rising waveform drifts up by the change over the span} {
    rounded [measure::plateau $ramp 1.5e-6 1e-6]
} {1.15 0.1}

test plateau-3 {a falling waveform drifts down: the sign is kept} {
    rounded [measure::plateau {{0 1.2} {2e-6 1.0}} 2e-6 1e-6]
} {1 -0.1}

test plateau-4 {a span that starts before the waveform fails} -body {
    measure::plateau $ramp 0.5e-6 1e-6
} -returnCodes error -match glob -result {the waveform does not reach*}

test plateau-5 {a garbled row fails} -body {
    measure::plateau {{0 1.0} {1e-6 x}} 1e-6 0.5e-6
} -returnCodes error -match glob -result {garbled row*}

# devices judged for the OTA's saturation margin
test judged-1 {a signal device counts} {
    measure::judged_device {out da vss vss} {fall rise}
} 1

test judged-2 {an idle boost device counts in neither orientation} {
    list [measure::judged_device {rise da vss vss} {fall rise}] [measure::judged_device {vss da rise vss} {fall rise}]
} {0 0}

test judged-3 {a device gated by an idle net is left out} {
    measure::judged_device {out fallgate vss vss} {fall fallgate}
} 0

test judged-4 {a dummy, drain and source on one net, is left out} {
    measure::judged_device {vin vin vin vin} {fall}
} 0

test judged-5 {garbled nets fail} -body {
    measure::judged_device {out da} {fall}
} -returnCodes error -match glob -result {garbled nets*}

# the shunt sequence of the settled analyses and the servo bench
proc shunt_attempt {accepted shunt} {
    if {$shunt ni $accepted} {
        error "rejected $shunt"
    }
    return "op with $shunt"
}

test shunts-1 {the first accepted shunt gives the result} {
    measure::try_shunts bench {1e15 1e16 1e12} {shunt_attempt {1e15 1e12}}
} {op with 1e15}

test shunts-2 {a rejected shunt is passed over for the next} -body {
    measure::try_shunts bench {1e15 1e16 1e12} {shunt_attempt {1e12}}
} -output "bench: rejected 1e15; trying the next shunt\nbench: rejected 1e16; trying the next shunt\n" -result {op with 1e12}

test shunts-3 {when every shunt is rejected the error gives each problem} -body {
    measure::try_shunts bench {1e15 1e16} {shunt_attempt {}}
} -output "bench: rejected 1e15; trying the next shunt\n" -returnCodes error -result {rejected 1e15; rejected 1e16}

test shunts-4 {no shunt to try fails} -body {
    measure::try_shunts bench {} {shunt_attempt {1e15}}
} -returnCodes error -result {no shunt to try}

test shunts-5 {an empty shunt entry, the sign-off's own, is tried like any other} {
    measure::try_shunts bench {{} 1e15} {shunt_attempt {{}}}
} {op with }

# the hold check of the servo bench
test held-1 {figures within their limits hold} {
    measure::held {pg_drift_na -9.5 vout_drift_mv 0.004} {pg_drift_na 10 vout_drift_mv 0.1}
} {}

test held-2 {a pg drift over its limit fails, either sign} -body {
    list [catch {measure::held {pg_drift_na 20 vout_drift_mv 0} {pg_drift_na 10 vout_drift_mv 0.1}} a] $a \
        [catch {measure::held {pg_drift_na -20 vout_drift_mv 0} {pg_drift_na 10 vout_drift_mv 0.1}} b] $b
} -result {1 {the operating point does not hold: pg_drift_na is 20 (at most 10 in magnitude)} 1 {the operating point does not hold: pg_drift_na is -20 (at most 10 in magnitude)}}

test held-3 {a slow point: pg within its limit, Vout moving 1.4 mV, fails} -body {
    measure::held {pg_drift_na 7.83 vout_drift_mv -1.42} {pg_drift_na 10 vout_drift_mv 0.1}
} -returnCodes error -result {the operating point does not hold: vout_drift_mv is -1.42 (at most 0.1 in magnitude)}

test held-4 {a missing figure fails} -body {
    measure::held {pg_drift_na 1} {pg_drift_na 10 vout_drift_mv 0.1}
} -returnCodes error -result {no vout_drift_mv}

test held-5 {a garbled figure fails} -body {
    measure::held {pg_drift_na nan vout_drift_mv 0} {pg_drift_na 10 vout_drift_mv 0.1}
} -returnCodes error -result {garbled pg_drift_na: nan}

# the environment check of the command benches
test env-1 {a missing variable exits 2 and names it} -body {
    set script [makeFile "source [file join $root benches lib measure.tcl]\nmeasure::require_env bench {PATH BOBLET_NOT_SET}\nputs ran" require.tcl]
    list [catch {exec [info nameofexecutable] $script} text options] [lindex [dict get $options -errorcode] end] $text
} -result {1 2 {bench: BOBLET_NOT_SET is not set}}

test env-2 {every variable set lets the bench run} -body {
    set script [makeFile "source [file join $root benches lib measure.tcl]\nmeasure::require_env bench {PATH}\nputs ran" require.tcl]
    exec [info nameofexecutable] $script
} -result ran

cleanupTests
file delete -force $scratch
set failed $::tcltest::numTests(Failed)
exit [expr {$failed > 0}]
