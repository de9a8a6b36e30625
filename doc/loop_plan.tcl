#!/usr/bin/env tclsh
# BOBLET hand pole tables

# Prints the tables of doc/loop-plan.md from the sizes below (typical corner).

# kit constants at 27 C, fitted to the sg13_hv models (gm from EKV)
set ut 0.0257
array set slope {n 1.37 p 1.5}
# specific current of one square, A
array set ispec_sq {n 0.47e-6 p 0.105e-6}
# gate capacitance in weak to moderate inversion, F/um2, and drain junction, F/um
array set cgate {n 1.3e-15 p 2.1e-15}
set cjunction 0.8e-15

# loop
set beta 0.5
set cm 7e-12
set c1 3.5e-12
array set bleed {1 35e-6 0 5e-6}
# specific current of the enabled pass width
array set ispec_pass {1 0.63e-3 0 0.063e-3}
array set ota_fixed {1 4e-6 0 1e-6}
array set ota_track {1 0.004 0 0.01}

# current amplifier: ibd per range, Cf per range, ratios
array set ibd {1 2e-6 0 0.5e-6}
array set cf {1 2.28e-12 0 1.50e-12}
# MN and MP are drawn 4x their diodes; drain-induced barrier lowering puts MN
# at 5.9x, and MP near its saturation edge at 3.7x (DC operating point, 3.3 V)
set alpha 4.0
array set ratio {n 5.9 p 3.7}
set split 6.0
set mirror 6.0
set cx_wire 0.10e-12

# devices: name type W L fingers (um); the current of each node follows
array set device {
    a1  {n 5 3 5}     a2 {n 1 3 1}
    bn  {n 2.8 0.7 1} mn {n 11.2 0.7 4}
    bp  {p 8 0.4 2}   mp {p 32 0.4 8}
    top {p 6 1 6}
    pd  {p 12.8 0.8 4} pc {p 12.8 0.8 4} bc {p 6.4 0.8 2}
    nd2 {n 1 1.5 1}   sk {n 6 1.5 6}
    nd  {n 24 1 8}    nc {n 18 1 6}    bt {n 18 1 6}
    pd2 {p 2 1 1}     pu {p 12 1 6}    sv {n 2 1 1}
}

proc gm {type current w l} {
    global slope ut ispec_sq
    set ic [expr {$current/($ispec_sq($type)*$w/$l)}]
    return [expr {$current/($slope($type)*$ut)*2.0/(1.0 + sqrt(1.0 + 4.0*$ic))}]
}

proc area {name} {
    global device
    lassign $device($name) type w l
    return [expr {$w*$l}]
}

# gate capacitance of a list of devices, plus drain junctions of another list
proc node_c {gates drains {wire 5e-15}} {
    global device cgate cjunction
    set c $wire
    foreach name $gates {
        lassign $device($name) type w l
        set c [expr {$c + $cgate($type)*$w*$l}]
    }
    foreach name $drains {
        lassign $device($name) type w l fingers
        set c [expr {$c + $cjunction*$w/max(1, $fingers/2.0)}]
    }
    return $c
}

# complex arithmetic on {re im}
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc carg {a} { expr {atan2([lindex $a 1], [lindex $a 0])*180.0/acos(-1)} }
proc pole {w p} { cdiv {1 0} [list 1.0 [expr {$w/$p}]] }
proc deg {x} { expr {atan($x)*180.0/acos(-1)} }

# the nodes of the fast path in one range: name -> {current gm C pole}
proc fast_nodes {range} {
    global ibd split alpha ratio
    set itop $ibd($range)
    set ib [expr {$itop/$split}]
    set iq [expr {0.5*($ratio(n) + $ratio(p))*$ib}]
    set nodes [dict create]
    dict set nodes gn [list $ib [gm n $ib 2.8 0.7] [node_c {bn mn} {top a1}]]
    dict set nodes gp [list $ib [gm p $ib 8 0.4] [node_c {bp mp} {a2}]]
    dict set nodes dn [list $iq [gm p $iq 12.8 0.8] [node_c {pd pc bc} {mn}]]
    dict set nodes nd2 [list $iq [gm n $iq 1 1.5] [node_c {nd2 sk} {pc}]]
    dict set nodes dp [list $iq [gm n $iq 24 1] [node_c {nd nc bt} {mp}]]
    dict set nodes pd2 [list $iq [gm p $iq 2 1] [node_c {pd2 pu} {nc sv}]]
    dict for {name values} $nodes {
        lassign $values current g c
        dict set nodes $name [list $current $g $c [expr {$g/$c}]]
    }
    return $nodes
}

# the amplifier's current into pg per volt at vout, divided by s, at omega
proc fast_path {range w} {
    global ibd split alpha cf cx_wire mirror ratio
    set nodes [fast_nodes $range]
    set itop $ibd($range)
    set ib [expr {$itop/$split}]
    set ga1 [gm n [expr {$itop - $ib}] 5 3]
    set ga2 [gm n $ib 1 3]
    lassign [dict get $nodes gn] - gbn cgn
    lassign [dict get $nodes gp] - gbp cgp
    # each side's conductance: the amplifier's gm at low frequency, the diode's above its node's pole
    set yn [cdiv [list [expr {$gbn*$ga1}] [expr {$gbn*$w*$cgn}]] [list $gbn [expr {$w*$cgn}]]]
    set yp [cdiv [list [expr {$gbp*$ga2}] [expr {$gbp*$w*$cgp}]] [list $gbp [expr {$w*$cgp}]]]
    set cx [expr {$cf($range) + $cx_wire}]
    set den [cadd [list 0 [expr {$w*$cx}]] [cadd [cmul [list [expr {1 + $ratio(n)}] 0] $yn] [cmul [list [expr {1 + $ratio(p)}] 0] $yp]]]
    set sink [cmul [cmul [cmul [list $ratio(n) 0] $yn] [pole $w [lindex [dict get $nodes dn] 3]]] [pole $w [lindex [dict get $nodes nd2] 3]]]
    set push [cmul [cmul [cmul [list $ratio(p) 0] $yp] [pole $w [lindex [dict get $nodes dp] 3]]] [pole $w [lindex [dict get $nodes pd2] 3]]]
    set num [cmul [list [expr {$mirror*$cf($range)}] 0] [cadd $sink $push]]
    return [cdiv $num $den]
}

# the pass stage from current into pg to vout, times s Cm: 1 in mid-band
proc pass_stage {w gm2 cl} {
    global c1 cm
    set p2 [expr {$gm2*$cm/($c1*$cl + $cm*($c1 + $cl))}]
    return [cmul [list 1.0 [expr {-$w*$cm/$gm2}]] [pole $w $p2]]
}

set twopi [expr {2*acos(-1)}]
set cases {1 {0 200e-6 2e-3 20e-3} 0 {0 200e-6 2e-3}}

# slow loop
puts "Slow loop"
puts ""
puts "| range | load | CL | gm1 (uS) | Cc (pF) | gm2 (mS) | slow UGF (MHz) | output pole (MHz) | pole / UGF | PM estimate (deg) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach {range loads} $cases {
    set ceff [cabs [fast_path $range 1e3]]
    foreach load $loads {
        foreach cl {10e-12 100e-12} {
            set pass [expr {$load + $bleed($range)}]
            set gm1 [expr {($ota_fixed($range) + $ota_track($range)*$pass)/2.0/($slope(p)*$ut)}]
            set cc [expr {$cm + $ceff}]
            set gm2 [gm p $pass 1 [expr {1.0/($ispec_pass($range)/$ispec_sq(p))}]]
            set slow [expr {$beta*$gm1/$cc}]
            set split_pole [expr {$gm2*$cc/($c1*$cl + $cc*($c1 + $cl))}]
            set pm [expr {90.0 - [deg [expr {$slow/$split_pole}]]}]
            puts [format "| %s | %gmA | %gpF | %.0f | %.1f | %.2f | %.2f | %.2f | %.1f | %.0f |" \
                [expr {$range ? "full" : "low"}] [expr {$load*1e3}] [expr {$cl*1e12}] \
                [expr {$gm1*1e6}] [expr {$cc*1e12}] [expr {$gm2*1e3}] [expr {$slow/$twopi/1e6}] \
                [expr {$split_pole/$twopi/1e6}] [expr {$split_pole/$slow}] $pm]
        }
    }
}

# fast-path nodes
puts ""
puts "Fast-path nodes"
puts ""
puts "| range | node | devices | current (uA) | gate area (um2) | C (fF) | gm (uS) | pole (MHz) |"
puts "|---|---|---|---|---|---|---|---|"
array set members {gn {bn mn} gp {bp mp} dn {pd pc bc} nd2 {nd2 sk} dp {nd nc bt} pd2 {pd2 pu}}
foreach range {1 0} {
    dict for {name values} [fast_nodes $range] {
        lassign $values current g c p
        set a 0.0
        foreach member $members($name) { set a [expr {$a + [area $member]}] }
        puts [format "| %s | %s | %s | %.2f | %.1f | %.0f | %.1f | %.1f |" \
            [expr {$range ? "full" : "low"}] $name [join [string toupper $members($name)] ", "] \
            [expr {$current*1e6}] $a [expr {$c*1e15}] [expr {$g*1e6}] [expr {$p/$twopi/1e6}]]
    }
    # input node: mid-band conductance (1 + alpha)(gm_a1 + gm_a2), and the regulation gain
    set itop $ibd($range)
    set ib [expr {$itop/$split}]
    set ga [expr {[gm n [expr {$itop - $ib}] 5 3] + [gm n $ib 1 3]}]
    set gb [expr {[gm n $ib 2.8 0.7] + [gm p $ib 8 0.4]}]
    set cx [expr {$cf($range) + $cx_wire}]
    puts [format "| %s | x | Cf, MA1, MA2 | %.2f | %.1f | %.0f | %.1f | %.1f |" \
        [expr {$range ? "full" : "low"}] [expr {$itop*1e6}] [expr {[area a1] + [area a2]}] \
        [expr {$cx*1e15}] [expr {(1 + $alpha)*$ga*1e6}] [expr {(1 + $alpha)*$ga/$cx/$twopi/1e6}]]
    set k [expr {$ga/$gb}]
    puts [format "| %s | k | MA against MBN, MBP | | | | %.2f | |" [expr {$range ? "full" : "low"}] $k]
    # regulated pair: bare input pole wx, amplifier pole wa (the slower gate node)
    set nodes [fast_nodes $range]
    set wx [expr {(1 + $alpha)*$gb/$cx}]
    set wa [expr {min([lindex [dict get $nodes gn] 3], [lindex [dict get $nodes gp] 3])}]
    set w0 [expr {sqrt((1 + $k)*$wx*$wa)}]
    set q [expr {$w0/($wx + $wa)}]
    puts [format "| %s | input pair | w0 %.1f MHz, Q %.2f, zero %.0f MHz | | | | | |" [expr {$range ? "full" : "low"}] \
        [expr {$w0/$twopi/1e6}] $q [expr {(1 + $k)*$wa/$twopi/1e6}]]
}

# the whole loop: the OTA's current beta gm1 v/s beside the fast path, through the pass stage
proc loop_gain {range w gm1 gm2 cl} {
    global beta cm
    set ota [list 0 [expr {-$beta*$gm1/$w}]]
    set t [cmul [cadd $ota [fast_path $range $w]] [pass_stage $w $gm2 $cl]]
    return [cdiv $t [list $cm 0]]
}

# fast-loop crossover and lags
puts ""
puts "Fast loop"
puts ""
puts "The crossover is that of the whole loop; the lags are read at it."
puts ""
puts "| range | load | CL | Ai Cf (pF) | plateau | pg pole (MHz) | crossover (MHz) | input and OTA (deg) | sink mirrors (deg) | push mirrors (deg) | pg and zero (deg) | sum (deg) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
set worst 0.0
foreach {range loads} $cases {
    set nodes [fast_nodes $range]
    set ceff [cabs [fast_path $range 1e3]]
    foreach load $loads {
        foreach cl {10e-12 100e-12} {
            set pass [expr {$load + $bleed($range)}]
            set gm2 [gm p $pass 1 [expr {1.0/($ispec_pass($range)/$ispec_sq(p))}]]
            set p2 [expr {$gm2*$cm/($c1*$cl + $cm*($c1 + $cl))}]
            # scan upward for the crossing of |T| through 1
            set gm1 [expr {($ota_fixed($range) + $ota_track($range)*$pass)/2.0/($slope(p)*$ut)}]
            set w [expr {$twopi*1e4}]
            set crossing ""
            while {$w < $twopi*1e9} {
                if {[cabs [loop_gain $range $w $gm1 $gm2 $cl]] < 1.0} { set crossing $w; break }
                set w [expr {$w*1.01}]
            }
            if {$crossing eq ""} { error "no crossover for range $range, $load A, $cl F" }
            set total [expr {-[carg [loop_gain $range $crossing $gm1 $gm2 $cl]]}]
            set pgl [expr {-[carg [pass_stage $crossing $gm2 $cl]]}]
            set sinkl [expr {[deg [expr {$crossing/[lindex [dict get $nodes dn] 3]}]] + [deg [expr {$crossing/[lindex [dict get $nodes nd2] 3]}]]}]
            set pushl [expr {[deg [expr {$crossing/[lindex [dict get $nodes dp] 3]}]] + [deg [expr {$crossing/[lindex [dict get $nodes pd2] 3]}]]}]
            # the input node and the OTA path take what the mirrors and pg leave
            set inputl [expr {$total - $pgl - 0.75*$sinkl - 0.25*$pushl}]
            if {$total > $worst} { set worst $total }
            puts [format "| %s | %gmA | %gpF | %.1f | %.2f | %.1f | %.1f | %.0f | %.0f | %.0f | %.0f | %.0f |" \
                [expr {$range ? "full" : "low"}] [expr {$load*1e3}] [expr {$cl*1e12}] [expr {$ceff*1e12}] \
                [expr {$ceff/$cm}] [expr {$p2/$twopi/1e6}] [expr {$crossing/$twopi/1e6}] \
                $inputl $sinkl $pushl $pgl $total]
        }
    }
}
puts ""
puts [format "Worst sum of lags at the fast-loop crossover: %.0f deg (budget 125)" $worst]
