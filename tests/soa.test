# BOBLET SOA listing tests
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib soa.tcl]

set netlist {
.subckt inner a b vss
XM1 a b vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XR1 a n1 vss rppd w=0.5u l=10u b=0
XM2 n1 a b b sg13_hv_pmos
+ w=2u l=0.5u ng=1
.ends inner
.subckt top vin vss out
X1 vin out vss inner
XMp out vin vin vin sg13_hv_pmos w=4u l=2u ng=1
.ends top
}

test flatten-1 {devices of two levels, ports mapped to the parent's nets} -body {
    soa::flatten [soa::subcircuits $netlist] top xdut {vin 0 vout}
} -result {{xdut.x1.xm1 sg13_hv_nmos vin vout 0 0} {xdut.x1.xm2 sg13_hv_pmos xdut.x1.n1 vin vout vout} {xdut.xmp sg13_hv_pmos vout vin vin vin}}

test flatten-2 {a missing subcircuit fails} -body {
    soa::flatten [soa::subcircuits $netlist] nothere xdut {vin 0 vout}
} -returnCodes error -result {no subcircuit nothere in the netlist}

test flatten-3 {an instance with the wrong net count fails} -body {
    soa::flatten [soa::subcircuits $netlist] top xdut {vin 0}
} -returnCodes error -match glob -result {*has 3 ports, the instance 2 nets}

test control-1 {ground is a number, and a source tied to the bulk prints no vsb} -body {
    soa::control {{x.m1 sg13_hv_nmos d g 0 0}}
} -result {{let soa_value = vecmax(abs(v(g)-0))} {echo soa x.m1 vgs $&soa_value} {let soa_value = vecmax(abs(v(g)-v(d)))} {echo soa x.m1 vgd $&soa_value} {let soa_value = vecmax(abs(v(g)-0))} {echo soa x.m1 vgb $&soa_value} {let soa_value = vecmax(abs(v(d)-0))} {echo soa x.m1 vds $&soa_value} {let soa_value = vecmax(abs(v(d)-0))} {echo soa x.m1 vdb $&soa_value}}

test control-2 {each quantity of a device with four nets} -body {
    llength [soa::control {{x.m1 sg13_hv_nmos d g s b}}]
} -result 12

set devices {{x.m1 sg13_hv_nmos d g 0 0} {x.m2 sg13_hv_pmos d2 g2 vin vin}}

test beyond-1 {only values beyond the parameters are kept} -body {
    soa::beyond "soa x.m1 vgs 3.6\nsoa x.m1 vds 2.9\nsoa x.m2 vdb 1.7\nsoa x.m2 vgs 1.0\n" $devices
} -result {x.m1 {vgs 3.6} x.m2 {vdb 1.7}}

test beyond-2 {a value just under its parameter is kept out} -body {
    soa::beyond "soa x.m1 vgs 2.999\nsoa x.m2 vsb 1.599\n" $devices
} -result {}

test beyond-3 {a device that printed nothing fails} -body {
    soa::beyond "soa x.m1 vgs 3.6\n" $devices
} -returnCodes error -result {no figures for x.m2}

test beyond-4 {a garbled value fails} -body {
    soa::beyond "soa x.m1 vgs 3.x\nsoa x.m2 vgs 1.0\n" $devices
} -returnCodes error -match glob -result {unreadable line*}

test table-1 {the table lists devices in order} -body {
    soa::table {x.m2 {vdb 1.7} x.m1 {vgs 3.6 vds 3.2}}
} -result "| device | quantity | largest (V) | kit parameter (V) |\n|---|---|---|---|\n| x.m1 | vds | 3.200 | 3.0 |\n| x.m1 | vgs | 3.600 | 3.0 |\n| x.m2 | vdb | 1.700 | 1.6 |"

cleanupTests
