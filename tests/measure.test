# Tests of the bench measurements

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib measure.tcl]

# numbers to six digits, words as they are
proc rounded {values} {
    lmap value $values {expr {[string is double -strict $value] ? [format %.6g $value] : $value}}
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

test bits-1 {two's complement pins, trim3 first} {
    list [measure::code_bits -8] [measure::code_bits -1] [measure::code_bits 0] [measure::code_bits 7]
} {{1 0 0 0} {1 1 1 1} {0 0 0 0} {0 1 1 1}}

test bits-2 {a code out of range fails} -body {
    measure::code_bits 8
} -returnCodes error -result {trim code 8 out of range}

# transient schedules
set steps [list \
    [dict create vin 3.3 en 0 length 1e-6 tag ""] \
    [dict create vin 3.3 en 1 edge 10e-9 length 19e-6 tag ""] \
    [dict create vin 1.8 en 1 edge 0.5e-6 length 3e-6 tag "low"] \
    [dict create vin 3.6 en 1 edge 0.5e-6 length 3e-6 tag "high"]]
set plan [measure::schedule $steps {vin en} 0.5e-6]

test schedule-1 {en rises over its edge after the rest step} {
    rounded [dict get $plan points en]
} {0 0 1e-6 0 1.01e-6 1}

test schedule-2 {vin falls and rises over its edges, and holds between} {
    rounded [dict get $plan points vin]
} {0 3.3 2e-5 3.3 2.05e-5 1.8 2.3e-5 1.8 2.35e-5 3.6}

test schedule-3 {judged windows are the last part of their steps, in order} {
    lmap window [dict get $plan windows] {rounded $window}
} {{low 2.25e-5 2.3e-5} {high 2.55e-5 2.6e-5}}

test schedule-4 {the stop time is the sum of the lengths} {
    rounded [dict get $plan stop]
} {2.6e-5}

test schedule-5 {a step too short for its edge and window fails} -body {
    measure::schedule [list [lindex $steps 0] [dict create vin 1.8 en 0 edge 1e-6 length 1.2e-6 tag x]] {vin en} 0.5e-6
} -returnCodes error -match glob -result {step of * s is not longer than its edge and window}

test schedule-6 {no steps fail} -body {
    measure::schedule {} {vin} 1e-6
} -returnCodes error -result {no steps}

test pwl-1 {PWL pairs, eight a line} {
    measure::pwl_source {0 0 1 1 2 0 3 1 4 0 5 1 6 0 7 1 8 0}
} "PWL(\n+ 0 0 1 1 2 0 3 1 4 0 5 1 6 0 7 1\n+ 8 0)"

test pwl-2 {an odd list fails} -body {
    measure::pwl_source {0 1 2}
} -returnCodes error -result {PWL points come in pairs}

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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
