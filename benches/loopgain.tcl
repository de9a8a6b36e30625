#!/usr/bin/env tclsh
# BOBLET loop gain and headroom

source [file join [file dirname [info script]] lib measure.tcl]

# read the corner and the row's point
measure::require_env loopgain {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
set root [file normalize [file join [file dirname [info script]] ..]]
set range [expr {[info exists env(SIGNOFF_RANGE)] ? $env(SIGNOFF_RANGE) : 1}]
set iload [expr {[info exists env(SIGNOFF_ILOAD)] ? $env(SIGNOFF_ILOAD) : "20m"}]

# find the judged devices by their nets
set handle [open $env(SIGNOFF_NETLIST)]
set netlist [read $handle]
close $handle
# Leave out the output boost and the level flag's copies, every device with its
# drain, source or gate on one of their nets, and the dummies.
# The boost and the flag are idle at every DC point. Their threshold nodes sit at
# ground inside the dead zone and their mirror diodes carry only leakage, so these
# devices are out of saturation by design and carry no part of the DC gain, like
# the source switches.
set boost {fall fallturn fallgate rise risegate high}
set probes {}
set idle 0
foreach device [measure::subckt_devices $netlist boblet_ota] {
    lassign $device name model nets
    if {[lindex $nets 1] eq "swg"} continue
    if {![measure::judged_device $nets $boost]} {
        incr idle
        continue
    }
    lappend probes ota [measure::device_path xa.xota $name $model]
}
foreach device [measure::subckt_devices $netlist boblet_pass] {
    lassign $device name model nets
    if {[lindex $nets 0] ne "vout"} continue
    if {!$range && [lindex $nets 2] ne "vin"} continue
    lappend probes pass [measure::device_path xa.xpass $name $model]
}
puts "loopgain: [expr {[llength $probes]/2}] devices at range $range, $iload, $idle idle boost devices and dummies left out"

# write the deck: two copies for the Tian probe at the pass drains
set prints {}
foreach {group path} $probes {
    lappend prints "print $path\[vds\] $path\[vdss\]"
}
set circuit "BOBLET loop gain at 10 Hz
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param vdd=$env(SIGNOFF_VDD) range=$range trim3=0 trim2=0 trim1=0 trim0=0
.include $root/benches/pins.inc
.include $root/ip/boblet_ldo.spice
Ven ens 0 {vdd}
Ren ens en 1k
Vrg rgs 0 {range*vdd}
Rrg rgs range 1k
Xa vin 0 pda vsa vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Via pda vsa dc 0 ac 1
Iia 0 pda dc 0 ac 0
Cla vsa 0 100p
Ila vsa 0 $iload
* twin
Bibiasb vin ibiasb I = 1u*min(1, max(0, (V(vin) - V(ibiasb))/0.2))
Ribiasb vin ibiasb 100meg
Vrefb vrefsb 0 0.6
Rrefb vrefsb vrefb 10k
Crefb vrefb 0 2p
Xb vin 0 pdb vsb vrefb ibiasb en range trim3 trim2 trim1 trim0 boblet_ldo
Vib pdb vsb dc 0 ac 0
Iib 0 pdb dc 0 ac 1
Clb vsb 0 100p
Ilb vsb 0 $iload
* twin end"
set control "set num_threads=1
op
print v(vsa) v(xa.pg)
[join $prints \n]
ac lin 1 10 10
let tl = -1/(1-1/(2*(i(via)*v(pdb) - v(pda)*i(vib)) + v(pda) + i(vib)))
let tdb = db(tl)
print tdb"

# simulate from the settled state, copy b at the operating point of copy a,
# and judge
set twin {xa xb pda pdb vsa vsb ibias ibiasb vref vrefb vrefs vrefsb}
if {[catch {measure::settle_and_run $env(SIGNOFF_DIR) loopgain $circuit $control {} vsa $twin} text]} {
    puts stderr "loopgain: $text"
    exit 1
}
set values [measure::figures $text]
set margins [dict create ota {} pass {}]
foreach {group path} $probes {
    set key [string tolower $path]
    dict lappend margins $group [list $path [measure::figure $values "$key\[vds\]"] [measure::figure $values "$key\[vdss\]"]]
}
set gain [measure::figure $values tdb]
lassign [measure::least_margin [dict get $margins ota]] ota_margin ota_device
lassign [measure::least_margin [dict get $margins pass]] pass_margin pass_device
puts "loopgain: least OTA margin at $ota_device, least pass margin at $pass_device"
puts "vout_v = [measure::figure $values v(vsa)]"
puts "loop_gain_db = $gain"
puts "ota_sat_mv = $ota_margin"
puts "pass_sat_mv = $pass_margin"
