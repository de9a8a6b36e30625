#!/usr/bin/env tclsh
# BOBLET SOA record

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib soa.tcl]

measure::require_env soa {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER}
set root [file normalize [file join [file dirname [info script]] ..]]
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# devices of the regulator as the bench instantiates it
set cells [soa::subcircuits "[slurp $env(SIGNOFF_NETLIST)]\n[slurp $root/ip/boblet_ldo.spice]"]
set devices [soa::flatten $cells boblet_ldo xdut {vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0}]
puts "soa: [llength $devices] devices"

# the deck's circuit, its includes resolved, then the corner and the cells
set source $root/benches/soa.sp
set circuit {}
foreach line [split [slurp $source] "\n"] {
    if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> path]} {
        set line ".include [file normalize [file join [file dirname $source] $path]]"
    }
    if {[regexp {^\s*\.(control|end)\s*$} $line]} break
    lappend circuit $line
}
set deck [file join $env(SIGNOFF_DIR) soa.sp]
set handle [open $deck w]
puts $handle "[join $circuit \n]
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.control
set num_threads=1
tran 20n 95u
meas tran vout_loaded avg v(vsns) from=40u to=45u
[join [soa::control $devices] \n]
.endc
.end"
close $handle

puts "soa: running $deck"
set log [file join $env(SIGNOFF_DIR) soa.log]
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "soa: ngspice failed: $message (see $log)"
    exit 1
}
set text [slurp $log]
if {![regexp -line {^vout_loaded\s*=\s*(\S+)} $text -> vout]} {
    puts stderr "soa: the run measured no Vout (see $log)"
    exit 1
}
if {[catch {soa::beyond $text $devices} found]} {
    puts stderr "soa: $found"
    exit 1
}

set handle [open [file join $env(SIGNOFF_DIR) soa.md] w]
puts $handle "# BOBLET safe operating area at $env(SIGNOFF_CORNER)

This record is written by `make soa` from one schematic run of benches/soa.sp at the
$env(SIGNOFF_CORNER) corner: enable, a 0.1 to 20 mA load step, the range pin full to low and
back, and disable. For every kit MOS it takes the largest magnitude of each terminal voltage over
the run and lists those beyond the kit's SOA parameters for hv devices (3.0 V for Vgs, Vgd, Vgb
and Vds, 1.6 V for Vdb and Vsb). The process specification rates hv gates at 3.3 V (NMOS only
for L of 0.6 um or more). Vout under 20 mA was [format %.3f $vout] V in this run.
[dict size $found] of [llength $devices] devices appear.

[soa::table $found]"
close $handle
puts "vout_loaded_v = $vout"
puts "soa_devices = [dict size $found]"
