#!/usr/bin/env tclsh
# BOBLET trim search and hold

source [file join [file dirname [info script]] lib measure.tcl]

measure::require_env trim {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set target 1.2
set edge 10e-9
# a held level is read 0.5 us before the end of its plateau, and must have
# moved less than 0.05 % over the 5 us before that. The plateaus are long: a
# quiet stretch costs the transient few time points, an edge many.
set span 5e-6
set drift_limit_pct 0.05

# Every figure comes from transients. A DC operating point of this circuit
# with en high does not converge, not even from the nodesets of its settled
# state (the servo's integrator and the two Schmitt triggers), so each point
# is a plateau of a transient, read once it has settled.
#   settle: at 27 C, enabled at 3.3 V, 1 mA, full range and code 0; the
#     state at 80 us is kept, then the low range, whose state is kept 120 us
#     after the switch. Nearly all of a settling deck's time points lie at
#     the enable and range edges, so these are passed once, at 27 C only.
#   search: from the kept full-range state, the codes to try in turn in one
#     deck, 30 us for the first and 40 us for each later one. The code that
#     cancels the untrimmed error is tried with its two neighbours, and the
#     search goes on until both neighbours of the best have been tried, so
#     with monotonic taps the pick is the code nearest 1.200 V.
#     (div_blk judges the steps of all 16 taps.)
#   hold: for each of 27, -40 and 85 C and each range, a deck started from the
#     kept 27 C state of that range, the picked code applied at once; vin and
#     load then walk the corners of the specification's box. Away from 27 C
#     the deck starts from an operating point at its own temperature (see
#     moved below) and holds its first plateau 40 us longer.
# Vout is monotonic in vin and in the load, so the corners of the box bound it.
# Every deck at 27 C after the first starts from .ic on every node. The
# settling decks pass the Schmitt triggers of enable and range, where the
# timestep often collapses ("trouble with node vref"), so they run at the
# sign-off's reltol 1e-4 with steps of up to 1 us, first with trap, then with
# gear where trap collapses, then with gear and steps of up to 0.1 us, and
# last with gear and steps of up to 20 ns, which gets through a switch to the
# low range where all three others can collapse.
# Trap gives gear's levels to 1 uV (tt and slow_cold) in three quarters of
# gear's time, and gear collapses at fast_hot's enable edge. Trap at 1e-3
# takes 60 % of the time where it gets through, but it collapsed on 6 of 14
# settling decks (seven cases), 4 to 10 s into the deck, against 3 of 16 for
# trap at 1e-4 (eight cases), so on average it saves nothing.
# The sign-off's chgtol of 1e-16 stays. ngspice's own 1e-14 halves the time
# points at the control block's edges (554 against 1087 in the enable deck,
# tt) and moves the kept levels by under 3 uV, but trap then collapsed on 7 of
# the 16 settling decks, and gear after it on 5 of those 7.
# The search and held decks pass no Schmitt trigger. They take trapezoidal
# steps of up to 2 us at reltol 1e-3, which moves the levels by under
# 0.005 % against 1e-4 (27 C, tt) for a quarter of the time points, and run
# again at 1e-4 where the timestep collapses.
set full_at 80e-6
set low_at 120e-6
set search_end 30e-6
# a code after the first in a search deck starts up to two codes away, so it
# holds 10 us longer
set search_later 40e-6

# hold walks: the corners of the box in the order walked, {vin load label}.
# The code changes first, then each corner is reached by
# a 50 us ramp of vin or the load and read at the end of its plateau. A
# faster ramp disturbs Vout by tens of mV (a 10 us ramp of vin at 20 mA pulls
# it 70 mV down), which the slow loop then takes 40 us to settle, while a
# slow ramp costs the transient few time points.
set walks {
    1 {
        {3.6 20e-3 "full range, 20 mA, vin 3.6 V"}
        {1.8 20e-3 "full range, 20 mA, vin 1.8 V"}
        {1.8 0     "full range, 0 mA, vin 1.8 V"}
        {3.6 0     "full range, 0 mA, vin 3.6 V"}
    }
    0 {
        {3.6 2e-3  "low range, 2 mA, vin 3.6 V"}
        {1.8 2e-3  "low range, 2 mA, vin 1.8 V"}
        {1.8 0     "low range, 0 mA, vin 1.8 V"}
        {3.6 0     "low range, 0 mA, vin 3.6 V"}
    }
}
set ramp 50e-6
# first plateau, and each later plateau after its ramp, by range; a deck away
# from 27 C holds its first plateau TEMPERATURE_SETTLE longer
set first_plateau {1 20e-6 0 30e-6}
set temperature_settle 40e-6
set plateau {1 60e-6 0 160e-6}

# the bits of a two's complement code k as levels 0 or 1, trim3 first
proc bits {k} {
    set word [expr {$k & 15}]
    lmap bit {3 2 1 0} {expr {($word >> $bit) & 1}}
}

# the circuit around the regulator: every pin source is a level set by a PWL
# source in 0/1 (or A for the load) and scaled to vin, as the chip's logic
# would drive it; the load runs out of compliance below 0.2 V, as a core does
proc circuit {vin enable range load code} {
    global root
    return ".include $root/ip/boblet_ldo.spice
Vvin vin 0 $vin
.include $root/benches/reference.inc
Vb3 b3 0 [lindex $code 0]
Vb2 b2 0 [lindex $code 1]
Vb1 b1 0 [lindex $code 2]
Vb0 b0 0 [lindex $code 3]
Bt3 t3s 0 V = V(vin)*V(b3)
Bt2 t2s 0 V = V(vin)*V(b2)
Bt1 t1s 0 V = V(vin)*V(b1)
Bt0 t0s 0 V = V(vin)*V(b0)
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Vrangeset rangeset 0 $range
Brange rgs 0 V = V(vin)*V(rangeset)
Rrg rgs range 1k
Venset enset 0 $enable
Ben ens 0 V = V(vin)*V(enset)
Ren ens en 1k
Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 100p
Vloadset loadset 0 $load
Bload vsns 0 I = V(loadset)*min(1, max(0, V(vsns)/0.2))"
}

# Write and run one deck at TEMP with each {method reltol tmax} of TRIES in
# turn, TMAX in the control lines standing for the largest step, until its
# timestep no longer collapses; an error if ngspice fails or says it did
proc simulate {name temp circuit extra control {tries {{trap 1e-3 2u} {trap 1e-4 2u} {gear 1e-4 2u}}}} {
    global env folder
    set text "BOBLET trim $name
$circuit
.include $env(SIGNOFF_NETLIST)
.include $env(SIGNOFF_HEADER)
[join $extra \n]
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option temp=$temp method=METHOD reltol=RELTOL
[join $control \n]
.endc
.end"
    set settings [lmap try $tries {
        lassign $try method reltol tmax
        list METHOD $method RELTOL $reltol TMAX $tmax
    }]
    measure::run_tries $folder [file join $folder $name.sp] $text $settings
}

# a file that a deck wrote, read and removed
proc written {name} {
    global folder
    set file [file join $folder $name]
    set handle [open $file]
    set text [read $handle]
    close $handle
    file delete $file
    return $text
}

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# a plateau's level, with its drift judged
proc level {rows at label} {
    global span drift_limit_pct target drifts
    lassign [measure::plateau $rows $at $span] vout drift
    set drift_pct [expr {abs($drift)/$target*100.0}]
    lappend drifts $drift_pct
    puts "trim: $label: [format %.6f $vout] V, drift [format %.4f $drift_pct] %"
    if {$drift_pct > $drift_limit_pct} {
        fail "$label: Vout ([format %.4f $vout] V) still moved [format %.3f $drift_pct] % in the last [expr {$span*1e6}] us of its plateau"
    }
    return $vout
}
set drifts {}

# --- settle
# two decks, so that a deck run again for a collapsed timestep repeats one
# event only: enable into the full range, then from its state the switch to
# the low range. Keeps the state of each range and returns the code 0 level of
# the full range.
proc settle {} {
    global full_at low_at edge folder states
    puts "trim: settling at 27 C, 3.3 V, 1 mA and code 0, full range for [expr {$full_at*1e6}] us, then low range for [expr {$low_at*1e6}] us"
    set tries {{trap 1e-4 1u} {gear 1e-4 1u} {gear 1e-4 0.1u} {gear 1e-4 20n}}
    set code {"dc 0" "dc 0" "dc 0" "dc 0"}
    set steps [list \
        start [circuit 3.3 [measure::pwl 0 {{1e-6 1}} $edge] "dc 1" "dc 1m" $code] $full_at 1 "full range" \
        low [circuit 3.3 "dc 1" [measure::pwl 1 {{0.1e-6 0}} $edge] "dc 1m" $code] $low_at 0 "low range"]
    foreach {name circuit end range label} $steps {
        set extra [expr {$range ? {} : [concat [list "* the state kept in the full range"] [dict get $states 1]]}]
        set control [list "save allv" "tran 0.5u [format %g $end] 0 TMAX" "linearize" "wrdata [file join $folder $name.txt] all"]
        if {[catch {
            simulate $name 27 $circuit $extra $control $tries
            set text [written $name.txt]
            dict set states $range [lmap line [measure::nodesets $text $end] {string map {.nodeset .ic} $line}]
            set vout [level [measure::column $text vsns] [expr {$end - 0.5e-6}] "27 C, code 0, $label"]
            if {$range} {
                set full $vout
            }
        } message]} {
            fail $message
        }
    }
    return $full
}
set states [dict create]
set untrimmed [settle]
# a regulator that has not started has no code to pick
if {abs($untrimmed/$target - 1.0) > 0.1} {
    fail "Vout is [format %.4f $untrimmed] V [expr {$full_at*1e6}] us after enable at 27 C: the regulator has not started"
}

# --- search
# one deck for the codes not yet tried, each applied in turn and read at the
# end of its plateau; one deck fewer saves the 1.1 s that ngspice takes to
# read the models
proc try_codes {codes} {
    global states edge search_end search_later folder outputs
    set codes [lmap k $codes {expr {[dict exists $outputs $k] ? [continue] : $k}}]
    if {![llength $codes]} return
    set events {{} {} {} {}}
    set ends {}
    set end 0
    foreach k $codes {
        foreach index {0 1 2 3} bit [bits $k] {
            lset events $index [concat [lindex $events $index] [list [list [expr {$end + 0.1e-6}] $bit]]]
        }
        set end [expr {$end + ($end == 0 ? $search_end : $search_later)}]
        lappend ends $end
    }
    set sources [lmap bit_events $events {measure::pwl 0 $bit_events $edge}]
    set circuit [circuit 3.3 "dc 1" "dc 1" "dc 1m" $sources]
    set name search[string map {- m} [join $codes _]]
    set control [list "save v(vsns)" "tran 0.5u [format %g $end] 0 TMAX" \
        "linearize v(vsns)" "wrdata [file join $folder $name.txt] v(vsns)"]
    if {[catch {
        simulate $name 27 $circuit [concat [list "* the state kept at code 0"] [dict get $states 1]] $control
        set rows [measure::column [written $name.txt] v(vsns)]
        foreach k $codes at $ends {
            dict set outputs $k [level $rows [expr {$at - 0.5e-6}] "code $k"]
        }
    } message]} {
        fail $message
    }
}
set outputs [dict create 0 $untrimmed]
set guess [expr {max(-8, min(7, round(-($untrimmed/$target - 1.0)*100.0)))}]
puts "trim: untrimmed [format %+.3f [expr {($untrimmed/$target - 1.0)*100.0}]] %, trying code $guess and its neighbours"
try_codes [lmap k [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
    expr {$k >= -8 && $k <= 7 ? $k : [continue]}
}]
while 1 {
    lassign [measure::pick_code $outputs $target] code trimmed_error
    set above [expr {$code + 1}]
    set below [expr {$code - 1}]
    if {$above <= 7 && ![dict exists $outputs $above]} {
        try_codes [list $above]
    } elseif {$below >= -8 && ![dict exists $outputs $below]} {
        try_codes [list $below]
    } else {
        break
    }
}
puts "trim: code $code picked ([format %+.3f $trimmed_error] % at the search point, [dict size $outputs] codes tried)"

# --- hold
# The kept 27 C state for a deck at another temperature. Released from .ic on
# every node, that state rings for tens of us, and at fast_hot seed 9, -40 C,
# it threw the loop into a cycle between 1.22 and 1.51 V that collapsed the
# timestep. So only the nodes that an operating point cannot settle stay
# pinned by .ic: the latches and timers of the control block, and the servo's
# integrator and reset timer. Every other node becomes a .nodeset, from which
# the operating point finds the loop at the new temperature. Pinning the whole
# control block, or the Schmitt triggers' inner nodes as well, doubles the
# time that gmin stepping takes at -40 C.
proc moved {state} {
    set pinned {
        xdut.xctrl.en_b xdut.xctrl.range_b xdut.xctrl.pu_ready_b xdut.xctrl.hold_b xdut.xctrl.ramp_b
        xdut.xctrl.pu_timer xdut.xctrl.hold_timer xdut.xctrl.start_timer
        xdut.xdiff.sv xdut.xdiff.dl xdut.xdiff.rel xdut.xdiff.relb
    }
    set result {}
    set found {}
    foreach line $state {
        if {![regexp {^\.ic v\(([^)]+)\)=(\S+)$} $line -> node value]} {
            error "garbled kept state '$line'"
        }
        if {$node in $pinned} {
            lappend result $line
            lappend found $node
        } else {
            lappend result ".nodeset v($node)=$value"
        }
    }
    foreach node $pinned {
        if {$node ni $found} {
            error "the kept state has no node $node to pin"
        }
    }
    return $result
}

set held [list [dict get $outputs $code]]
set where [list "the search point"]
set code_sources [lmap bit [bits $code] {measure::pwl 0 [list [list 0.1e-6 $bit]] $edge}]
foreach temp {27 -40 85} {
    foreach range {1 0} {
        set walk [dict get $walks $range]
        set vin_events {}
        set load_events {}
        set reads {}
        set last {3.3 1e-3}
        set time [dict get $first_plateau $range]
        if {$temp != 27} {
            set time [expr {$time + $temperature_settle}]
        }
        foreach corner $walk {
            lassign $corner vin load
            if {$vin != [lindex $last 0]} {lappend vin_events [list $time $vin]}
            if {$load != [lindex $last 1]} {lappend load_events [list $time $load]}
            set last [list $vin $load]
            set time [expr {$time + $ramp + [dict get $plateau $range]}]
            lappend reads $time
        }
        set end $time
        set circuit [circuit [measure::pwl 3.3 $vin_events $ramp] "dc 1" "dc $range" \
            [measure::pwl 1e-3 $load_events $ramp] $code_sources]
        set name hold[expr {$range ? "full" : "low"}][string map {- m} $temp]
        puts "trim: code $code held at $temp C, [expr {$range ? "full" : "low"}] range"
        set control [list "save v(vsns)" "tran 0.5u [format %g $end] 0 TMAX" \
            "linearize v(vsns)" "wrdata [file join $folder $name.txt] v(vsns)"]
        if {[catch {
            if {$temp == 27} {
                set state [concat [list "* the state kept at 27 C"] [dict get $states $range]]
            } else {
                set state [concat [list "* the state kept at 27 C, the analog nodes as guesses"] [moved [dict get $states $range]]]
            }
            set text [simulate $name $temp $circuit $state $control]
            if {$temp != 27 && [llength [measure::fallbacks $text]]} {
                error "$name: the operating point at $temp C needed a fallback ([join [measure::fallbacks $text] {; }]), so its latches may not hold the kept state"
            }
            set rows [measure::column [written $name.txt] v(vsns)]
            foreach corner $walk at $reads {
                set label "$temp C, [lindex $corner 2]"
                lappend held [level $rows [expr {$at - 0.5e-6}] $label]
                lappend where $label
            }
        } message]} {
            fail $message
        }
    }
}

set worst [measure::worst_error_pct $held $target]
foreach vout $held label $where {
    if {abs($vout/$target - 1.0)*100.0 == $worst} {
        puts "trim: worst of [llength $held] judged points at $label ([format %.4f $vout] V)"
        break
    }
}
puts "code = $code"
puts "vout_error_pct = $worst"
puts "untrimmed_error_pct = [expr {($untrimmed/$target - 1.0)*100.0}]"
puts "trimmed_at_search_pct = $trimmed_error"
puts "settle_drift_pct = [tcl::mathfunc::max {*}$drifts]"
