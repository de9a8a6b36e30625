#!/usr/bin/env tclsh
# BOBLET hand pole table

# Prints the table of doc/loop-plan.md: one row a pm_full and pm_low point of
# the limits, from the sizes and budgets below (typical corner).

# sizes and budgets, per range: 1 full, 0 low
set n 1.4
set ut 0.0257
array set ota_fixed {1 6e-6 0 1.5e-6}
array set ota_track {1 0.004 0 0.01}
array set cf {1 0.92e-12 0 1.09e-12}
set ai 12
set cm 7e-12
array set cg_fixed {1 2e-6 0 0.5e-6}
array set cg_track {1 0.002 0 0.004}
set c1 3.5e-12
array set bleed {1 35e-6 0 5e-6}
# specific current of the enabled pass width, 2 n mu Cox (W/L) Ut^2
array set ispec {1 0.67e-3 0 0.067e-3}
set beta 0.5

# transconductance from weak to strong inversion (EKV interpolation)
proc gm {current ispec} {
    global n ut
    set ic [expr {$current/$ispec}]
    return [expr {$current/($n*$ut)*2.0/(1.0 + sqrt(1.0 + 4.0*$ic))}]
}

proc deg {x} { return [expr {atan($x)*180.0/acos(-1)}] }

puts "| range | load | CL | gm1 (uS) | Cc (pF) | gm2 (mS) | slow UGF (MHz) | output pole (MHz) | CG pole (MHz) | pole / UGF | CG / UGF | PM estimate (deg) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
set twopi [expr {2*acos(-1)}]
foreach {range loads} {1 {0 200e-6 2e-3 20e-3} 0 {0 200e-6 2e-3}} {
    foreach load $loads {
        foreach cl {10e-12 100e-12} {
            # the pass array carries the load, the divider and the bleed leg
            set pass [expr {$load + $bleed($range)}]
            set gm1 [expr {($ota_fixed($range) + $ota_track($range)*$pass)/2.0/($n*$ut)}]
            set cc [expr {$cm + $ai*$cf($range)}]
            set gm2 [gm $pass $ispec($range)]
            set slow [expr {$beta*$gm1/$cc}]
            set split [expr {$gm2*$cc/($c1*$cl + $cc*($c1 + $cl))}]
            set cg [expr {($cg_fixed($range) + $cg_track($range)*$pass)/($n*$ut)/$cf($range)}]
            set pm [expr {90.0 - [deg [expr {$slow/$split}]] - [deg [expr {$slow/$cg}]]}]
            puts [format "| %s | %s | %s | %.0f | %.1f | %.2f | %.2f | %.2f | %.1f | %.1f | %.1f | %.0f |" \
                [expr {$range ? "full" : "low"}] [format %g [expr {$load*1e3}]]mA [format %g [expr {$cl*1e12}]]pF \
                [expr {$gm1*1e6}] [expr {$cc*1e12}] [expr {$gm2*1e3}] [expr {$slow/$twopi/1e6}] \
                [expr {$split/$twopi/1e6}] [expr {$cg/$twopi/1e6}] [expr {$split/$slow}] [expr {$cg/$slow}] $pm]
        }
    }
}
