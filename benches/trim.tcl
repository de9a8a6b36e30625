#!/usr/bin/env tclsh
# BOBLET trim search and hold

source [file join [file dirname [info script]] lib measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set target 1.2
set temps {-40 27 85}

# Every judged point is an operating point, reached by DC sweeps from a
# settled state: an operating point with en high does not converge from
# scratch in this circuit, nor from a state far from its own. The held walk is
# one swept source, vpath, along which vin, the load and the code move:
#   0 the settled state (code 0, 3.3 V, 1 mA), 0.2 the held code, 0.4 vin
#   3.6 V, 1 the branch's load, 4 vin 1.8 V.
# Every point from 1 on is judged, so vin is judged over its whole range.
# vin only falls once the load is set: a sweep that raises vin from dropout at
# 20 mA loses its state. Each pwl() ends on a flat point past the sweep, since
# ngspice carries its last slope on beyond the last point.
set branches {1 {0 0.02} 0 {0.002 0}}
set full_at 14e-6
set low_at 21e-6

# the circuit, with its en and range sources left to each deck; the load runs
# out of compliance below 0.2 V, as a core does, so a regulator that drops out
# pulls it no further
proc circuit {} {
    global root
    set functions [list ".func twos(k) {k + 16*u(-k - 0.5)}"]
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        lappend functions ".func bit$bit\(t) {floor((t + 0.5)/$weight) - 2*floor((t + 0.5)/[expr {2*$weight}])}"
        lappend functions ".func smooth$bit\(c) {bit$bit\(twos(floor(c))) + (c - floor(c))*(bit$bit\(twos(floor(c) + 1)) - bit$bit\(twos(floor(c))))}"
    }
    return "[join $functions \n]
.include $root/ip/boblet_ldo.spice
Vpath path 0 dc 0
Bvin vin 0 V = pwl(V(path), 0,3.3, 0.2,3.3, 0.4,3.6, 1,3.6, 4,1.8, 5,1.8)
.include $root/benches/reference.inc
Vcode codesweep 0 dc 0
Vheld held 0 dc 0
Bcode code 0 V = V(codesweep) + V(held)*pwl(V(path), 0,0, 0.2,1, 5,1)
Bt3 t3s 0 V = V(vin)*smooth3(V(code))
Bt2 t2s 0 V = V(vin)*smooth2(V(code))
Bt1 t1s 0 V = V(vin)*smooth1(V(code))
Bt0 t0s 0 V = V(vin)*smooth0(V(code))
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Brange rgs 0 V = V(vin)*V(rangeset)
Rrg rgs range 1k
Ben ens 0 V = V(vin)*V(enset)
Ren ens en 1k
Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 100p
Vbranch branch 0 dc 1m
Bloadset loadset 0 V = 1m + (V(branch) - 1m)*pwl(V(path), 0,0, 0.4,0, 1,1, 5,1)
Bload vsns 0 I = V(loadset)*min(1, max(0, V(vsns)/0.2))"
}

# Write and run one deck; returns the lines by which ngspice said that an
# operating point needed its fallbacks, or that the sweep could not go on.
proc simulate {name sources nodesets control} {
    global env folder
    set file [file join $folder $name.sp]
    set handle [open $file w]
    puts $handle "BOBLET trim $name
[circuit]
[join $sources \n]
.include $env(SIGNOFF_NETLIST)
.include $env(SIGNOFF_HEADER)
[join $nodesets \n]
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
[join $control \n]
.endc
.end"
    close $handle
    if {[catch {measure::run_ngspice $folder $file} text]} {
        set log ""
        foreach part {log err} {
            if {![catch {open [file join $folder $name.$part]} handle]} {
                append log [read $handle]
                close $handle
            }
        }
        if {[regexp {DC: +Timestep too small[^\n]*} $log line]} {
            return [list $line]
        }
        error $text
    }
    if {[regexp {Nodeset on non-existent node[^\n]*} $text line]} {
        error "$name: $line"
    }
    return [measure::fallbacks $text]
}

# Run a DC deck with each step of STEPS in turn until no operating point
# needs ngspice's fallbacks; COMMAND, given a step, returns the control lines.
# Gmin and source stepping are left out and the transient operating point is
# cut to 10 ns: where the sweep meets a fold of the DC characteristic they
# take minutes, and what they find need not be the state the sweep followed.
proc sweep {name sources nodesets steps command} {
    foreach step $steps {
        set fallbacks [simulate $name $sources $nodesets [list "optran 1 0 0 10n 10n 0" {*}[{*}$command $step]]]
        if {![llength $fallbacks]} {
            return $step
        }
        puts "trim: $name at step $step: [lindex $fallbacks 0]"
    }
    error "$name: every sweep lost its state ([lindex $fallbacks 0])"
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

# Settle at 27 C, 3.3 V, 1 mA and code 0: enabled at 1 us in the full range,
# low range from 14.5 us, both pins moving in 10 ns as from the controller.
puts "trim: settling at 27 C, full range to [expr {$full_at*1e6}] us, low range to [expr {$low_at*1e6}] us"
set sources {"Venset enset 0 PWL(0 0 1u 0 1.01u 1)" "Vrange rangeset 0 PWL(0 1 14.5u 1 14.51u 0)"}
set control [list "option temp=27" "save allv" "tran 0.5u 21u 13u 20n" "linearize" "wrdata [file join $folder settled.txt] all"]
if {[catch {
    set fallbacks [simulate settle $sources {} $control]
    if {[llength $fallbacks]} {
        error "settle: [lindex $fallbacks 0]"
    }
    set text [written settled.txt]
    set states [dict create full [measure::nodesets $text $full_at] low [measure::nodesets $text $low_at]]
    set rows [measure::column $text vsns]
    set settled [dict create full [measure::at_points $rows $full_at] low [measure::at_points $rows $low_at]]
} message]} {
    fail $message
}

proc search_control {step} {
    global folder
    list "option temp=27" \
        "dc vcode 0 7 $step" "wrdata [file join $folder up.txt] v(vsns)" \
        "dc vcode 0 -8 -$step" "wrdata [file join $folder down.txt] v(vsns)"
}

# A regulator that has not come within 10 % of its output has no operating
# point near its state to sweep from, so it is judged as it stands.
set vout [dict get $settled full]
set error [expr {($vout/$target - 1.0)*100.0}]
if {abs($error) > 10.0} {
    puts "trim: not started [expr {$full_at*1e6}] us after enable ([format %.4f $vout] V), judged as it stands"
    puts "code = 0"
    puts "vout_error_pct = [expr {abs($error)}]"
    puts "untrimmed_error_pct = $error"
    exit 0
}

# search codes -8..7 from the full-range state
puts "trim: search over 16 codes at 27 C, 3.3 V, 1 mA, full range"
set codes {-8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}
if {[catch {
    sweep search {"Venset enset 0 dc 1" "Vrange rangeset 0 dc 1"} [dict get $states full] {0.25 0.05} search_control
    set rows [concat [measure::column [written up.txt] v(vsns)] [measure::column [written down.txt] v(vsns)]]
    set outputs [dict create]
    foreach k $codes vout [measure::at_points $rows $codes] {
        dict set outputs $k $vout
    }
} message]} {
    fail $message
}
lassign [measure::pick_code $outputs $target] code trimmed_error
puts "trim: code $code picked"

# the control lines of one hold deck; at 27 C the temperature steps scale
# with the path's step
proc hold_control {range temp state step} {
    global branches code folder
    set control [list "option temp=$temp" "alter vheld = $code"]
    foreach load [dict get $branches $range] {
        lappend control "alter vbranch = $load" "dc vpath 0 4 $step" "wrdata [file join $folder $state.$load.txt] v(vsns)"
    }
    if {$temp == 27} {
        lappend control "alter vheld = 0" "alter vbranch = 1m" \
            "dc temp 27 -40 -[expr {$step*335}]" "wrdata [file join $folder cold.txt] all" \
            "dc temp 27 85 [expr {$step*290}]" "wrdata [file join $folder hot.txt] all"
    }
    return $control
}

# Hold the code on each branch of one range at one temperature, from the
# state of that range and temperature. At 27 C the deck then carries the state
# to -40 and 85 C in small steps for the decks that follow: a DC sweep that
# jumps in temperature, or an operating point far from its nodesets, loses it.
proc hold {range temp} {
    global branches code folder held where states settled target gaps
    set state [expr {$range ? "full" : "low"}][expr {$temp == 27 ? "" : $temp}]
    if {[catch {
        sweep hold.$state [list "Venset enset 0 dc 1" "Vrange rangeset 0 dc $range"] [dict get $states $state] {0.02 0.005} \
            [list hold_control $range $temp $state]
        foreach load [dict get $branches $range] {
            set rows [measure::column [written $state.$load.txt] v(vsns)]
            foreach row $rows {
                lassign $row point vout
                if {$point > 1 - 1e-6} {
                    lappend held $vout
                    lappend where "$state, [expr {$load*1e3}] mA, vin [format %.2f [expr {3.6 - ($point - 1)*0.6}]] V"
                }
            }
            set start [measure::at_points $rows 0]
            dict set gaps $state.$load [expr {abs($start - [dict get $settled $state])/$target*100.0}]
        }
        if {$temp == 27} {
            foreach name {cold hot} other {-40 85} {
                set text [written $name.txt]
                dict set states $state$other [measure::nodesets $text]
                dict set settled $state$other [lindex [measure::column $text vsns] end 1]
            }
        }
    } message]} {
        fail $message
    }
}

puts "trim: code held over vin 3.6 to 1.8 V at [join $temps {, }] C, 0 and 20 mA full, 0 and 2 mA low range"
set held [list [dict get $outputs $code]]
set where [list "the search point"]
set gaps [dict create]
foreach range {1 0} {
    hold $range 27
    hold $range -40
    hold $range 85
}

# Each sweep must start in the state its nodesets came from. A state carried
# to another temperature is a DC solution of the same circuit, so it is met to
# within the solver's tolerance. At 27 C the transient is still settling, so
# its gap is printed, and only one past the accuracy row's 2 % fails: such an
# operating point is not the state the circuit reached.
set gap 0.0
dict for {branch value} $gaps {
    if {[regexp {^(full|low)\.} $branch]} {
        set gap [expr {max($gap, $value)}]
        if {$value > 2.0} {
            fail "the hold at $branch started [format %.3f $value] % away from the settled transient"
        }
    } elseif {$value > 0.01} {
        fail "the hold at $branch started [format %.3f $value] % away from the state carried there"
    }
}

lassign [measure::steps_pct $outputs $target -8 7] step_min step_max
set worst [measure::worst_error_pct $held $target]
foreach vout $held label $where {
    if {abs($vout/$target - 1.0)*100.0 == $worst} {
        puts "trim: worst of [llength $held] judged points at $label ([format %.4f $vout] V)"
        break
    }
}
puts "code = $code"
puts "vout_error_pct = $worst"
puts "untrimmed_error_pct = [expr {([dict get $outputs 0]/$target - 1.0)*100.0}]"
puts "trimmed_at_search_pct = $trimmed_error"
puts "step_min_pct = $step_min"
puts "step_max_pct = $step_max"
puts "settle_gap_pct = $gap"
