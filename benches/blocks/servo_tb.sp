* servo_blk: current amplifier balance after the servo

* The regulator without its control block, from its operating point. The
* figure is the DC current that boblet_diff leaves in pg once its servo has
* nulled the OTA's output current; a short transient shows it is static.
* benches/servo.tcl runs this deck with the push output and servo devices,
* found by their nets, saved and printed at the operating point.
.param vdd=3.3 range=1 iload=1m

* supply, reference and bias
vsup vin 0 {vdd}
.include ../reference.inc

* control levels as the control block sets them once it has started
vbon bons 0 {vdd}
rbon bons bon 1k
vfen fens 0 {range*vdd}
rfen fens fen 1k
vswg swgs 0 {(1-range)*vdd}
rswg swgs swg 1k
vpu pus 0 {vdd}
rpu pus pu 1k

* trim code 0000
vtrim trims 0 0
rtrim3 trims trim3 1k
rtrim2 trims trim2 1k
rtrim1 trims trim1 1k
rtrim0 trims trim0 1k

xbias vin 0 ibias bon fen vbp ibd boblet_bias
xota vin 0 fb vref pg vbp srv high boblet_ota
xdiff vin 0 vout pgd ibd fen srv pu high boblet_diff
vpgd pgd pg 0
xpass vin 0 vout pg swg pu boblet_pass
xdiv vin 0 vout fb trim3 trim2 trim1 trim0 fen boblet_div

* load
cload vout 0 100p
iload vout 0 {iload}

* Both the op and the hold transient's own operating point start from Vout at
* its target, so that the two find the same point (design notes, operating
* point off its equilibrium in servo_blk).
.nodeset v(vout)=1.2

.control
set num_threads=1
save v(vout) v(pg) i(vpgd)
op

let ipg_op = -i(vpgd)
let vout_op = v(vout)
let pg_net_ua = ipg_op*1e6
echo pg_net_ua = $&pg_net_ua
echo vout_v = $&vout_op

* hold the operating point for 2 us; the op values stay in plot op1
tran 10n 2u
meas tran ipg_end avg i(vpgd) from=1.5u to=2u
meas tran vout_end avg v(vout) from=1.5u to=2u
let pg_drift_na = (-ipg_end - op1.ipg_op)*1e9
let vout_drift_mv = (vout_end - op1.vout_op)*1000
echo pg_drift_na = $&pg_drift_na
echo vout_drift_mv = $&vout_drift_mv
.endc
.end
