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
set target 1.2
set signals {vin en range load code}

# Each judged point is the settled end of a step in a transient that starts
# with en low. DC sweeps lose convergence in this circuit at load and range
# steps, and an operating point with en high does not converge from scratch.
set dwell 3e-6
set hold_dwell 8e-6
set window 0.5e-6
set levels {3.6 3.0 2.4 1.8}
set temps {-40 27 85}

# search: codes -8..7 at 27 C, 3.3 V, 1 mA, full range
# Both transients keep the step at 20 ns or less; with 100 ns steps the time
# step collapsed more often at the en and range edges (it still does in many
# mismatch runs, see the design notes).
set search [list [dict create vin 3.3 en 0 range 1 load 0 code -8 length 1e-6 tag ""]]
lappend search [dict create vin 3.3 en 1 range 1 load 0 code -8 edge 1e-6 length 19e-6 tag ""]
lappend search [dict create vin 3.3 en 1 range 1 load 1e-3 code -8 edge 1e-6 length 8e-6 tag "code -8"]
for {set k -7} {$k <= 7} {incr k} {
    lappend search [dict create vin 3.3 en 1 range 1 load 1e-3 code $k edge 0.2e-6 length $dwell tag "code $k"]
}

# hold: the code held, vin stepped down at each range and load in turn;
# load and range move at the highest vin. vin moves over 2 us and each level
# is held 8 us: in the low range at no load, the 1 uA OTA tail slews pg
# slowly after a vin step, and a 3 us level was judged before it settled.
# en rises over 1 us: with a 10 ns edge the time step collapses at -40 C.
set hold [list [dict create vin 3.3 en 0 range 1 load 0 code 0 length 1e-6 tag ""]]
lappend hold [dict create vin 3.3 en 1 range 1 load 0 code 0 edge 1e-6 length 19e-6 tag ""]
set state [dict create vin 3.3 en 1 range 1 load 0 code 0]
foreach case {{1 0} {1 0.02} {0 0.002} {0 0}} {
    lassign $case range load
    if {[dict get $state vin] != [lindex $levels 0]} {
        dict set state vin [lindex $levels 0]
        lappend hold [dict merge $state {edge 0.5e-6 length 2e-6 tag ""}]
    }
    if {[dict get $state load] != $load} {
        dict set state load $load
        lappend hold [dict merge $state {edge 1e-6 length 4e-6 tag ""}]
    }
    if {[dict get $state range] != $range} {
        dict set state range $range
        lappend hold [dict merge $state {edge 10e-9 length 15e-6 tag ""}]
    }
    foreach vin $levels {
        dict set state vin $vin
        lappend hold [dict merge $state [list edge 2e-6 length $hold_dwell tag "hold $range $load $vin"]]
    }
}

# Write a deck. Pins follow vin as the chip's controller drives them; the load
# runs out of compliance below 0.2 V, as a core does, so a regulator that
# drops out pulls it no further.
proc deck {file plan code analyses} {
    global env root
    set points [dict get $plan points]
    set functions [list ".func twos(k) {k + 16*u(-k - 0.5)}"]
    foreach bit {0 1 2 3} {
        set weight [expr {1 << $bit}]
        lappend functions ".func bit$bit\(t) {floor((t + 0.5)/$weight) - 2*floor((t + 0.5)/[expr {2*$weight}])}"
        lappend functions ".func smooth$bit\(c) {bit$bit\(twos(floor(c))) + (c - floor(c))*(bit$bit\(twos(floor(c) + 1)) - bit$bit\(twos(floor(c))))}"
    }
    set handle [open $file w]
    puts $handle "BOBLET trim
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/ip/boblet_ldo.spice
[join $functions \n]
Vin vin 0 [measure::pwl_source [dict get $points vin]]
.include $root/benches/reference.inc
Vcode codestep 0 [measure::pwl_source [dict get $points code]]
Bcode code 0 V = V(codestep) + $code
Bt3 t3s 0 V = V(vin)*smooth3(V(code))
Bt2 t2s 0 V = V(vin)*smooth2(V(code))
Bt1 t1s 0 V = V(vin)*smooth1(V(code))
Bt0 t0s 0 V = V(vin)*smooth0(V(code))
Rt3 t3s trim3 1k
Rt2 t2s trim2 1k
Rt1 t1s trim1 1k
Rt0 t0s trim0 1k
Vrange rangestep 0 [measure::pwl_source [dict get $points range]]
Brange rgs 0 V = V(vin)*V(rangestep)
Rrg rgs range 1k
Ven enstep 0 [measure::pwl_source [dict get $points en]]
Ben ens 0 V = V(vin)*V(enstep)
Ren ens en 1k
Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 100p
Vload loadstep 0 [measure::pwl_source [dict get $points load]]
Bload vsns 0 I = V(loadstep)*min(1, max(0, V(vsns)/0.2))
.control
set num_threads=1
[join $analyses \n]
.endc
.end"
    close $handle
}

# measure each judged window as NAME_i
proc measures {plan name} {
    set lines {}
    set index 0
    foreach window [dict get $plan windows] {
        lassign $window tag from to
        lappend lines "meas tran ${name}_$index avg v(vsns) from=$from to=$to"
        incr index
    }
    return $lines
}

# search at 27 C
set plan [measure::schedule $search $signals $window]
set stop [dict get $plan stop]
set file [file join $env(SIGNOFF_DIR) search.sp]
deck $file $plan 0 [list "option temp=27" "tran 20n $stop 0 20n" {*}[measures $plan search]]
puts "trim: search over [llength [dict get $plan windows]] codes, [format %.0f [expr {$stop*1e6}]] us"
if {[catch {measure::run_ngspice $env(SIGNOFF_DIR) $file} text]} {
    puts stderr "trim: $text"
    exit 1
}
set values [measure::figures $text]
set outputs [dict create]
set index 0
foreach judged [dict get $plan windows] {
    regexp {^code (-?\d+)$} [lindex $judged 0] -> k
    dict set outputs $k [measure::figure $values search_$index]
    incr index
}
if {[dict size $outputs] != 16} {
    puts stderr "trim: the search measured [dict size $outputs] codes, not 16"
    exit 1
}
lassign [measure::pick_code $outputs $target] code trimmed_error
puts "trim: code $code picked"

# hold the code at each temperature
set plan [measure::schedule $hold $signals $window]
set stop [dict get $plan stop]
set analyses {}
foreach temp $temps {
    lappend analyses "option temp=$temp" "tran 20n $stop 0 20n"
    foreach line [measures $plan hold] {
        lappend analyses [string map [list "hold_" "hold[lsearch $temps $temp]_"] $line]
    }
}
set file [file join $env(SIGNOFF_DIR) hold.sp]
deck $file $plan $code $analyses
puts "trim: [llength [dict get $plan windows]] held points at each of [llength $temps] temperatures, [format %.0f [expr {$stop*1e6}]] us each"
if {[catch {measure::run_ngspice $env(SIGNOFF_DIR) $file} text]} {
    puts stderr "trim: $text"
    exit 1
}
set values [measure::figures $text]
set held [list [dict get $outputs $code]]
for {set t 0} {$t < [llength $temps]} {incr t} {
    for {set i 0} {$i < [llength [dict get $plan windows]]} {incr i} {
        lappend held [measure::figure $values hold${t}_$i]
    }
}

lassign [measure::steps_pct $outputs $target -8 7] step_min step_max
puts "trim: [llength $held] judged points"
puts "code = $code"
puts "vout_error_pct = [measure::worst_error_pct $held $target]"
puts "untrimmed_error_pct = [expr {([dict get $outputs 0]/$target - 1.0)*100.0}]"
puts "trimmed_at_search_pct = $trimmed_error"
puts "step_min_pct = $step_min"
puts "step_max_pct = $step_max"
