* diff_blk: boblet_diff block bench

* vsns falls 150 mV in 40 ns at 3 us (the undershoot edge) and rises back at 6 us
.param vdd=3.3 iload=20m

* supply
vsup vin 0 {vdd}

* output node: the pass array carries the load, the ramp source only the difference
* The source is stiff because the array answers the edge with milliamps, which
* would halve the 150 mV through the divider-side 10 ohm.
vsrc vsrc 0 pwl(0 1.2 3u 1.2 3.04u 1.05 6u 1.05 6.04u 1.2)
rsrc vsrc vsns 0.1
iload vsns 0 {iload}

* full pass array, segments on, pull-up off
vswg swgs 0 0
rswg swgs swg 1k
vpus pus 0 {vdd}
rpus pus pu 1k
xpass vin 0 vsns pg swg pu boblet_pass
.include ../../ip/boblet_pass.spice

* bench loop on pg
* The integrator's operating point sets pg where the array carries iload, at
* each corner. It moves pg by 0.1 mV/us per mA of error, so pg is free during
* the edges.
bloop 0 pgset I = i(vsrc)
cloop pgset 0 10u
rpg pgset pg 10k
vpgm pg pgpin 0

* ibd: 2.0 uA sourced in from the bias block, with its output resistance
ibd vin ibd 2u
ribd vin ibd 100meg

* full range; servo held in reset, so srv is left open
vfen fens 0 {vdd}
rfen fens fen 1k
vpud pud 0 0
rpud pud pudiff 1k
rsrv srv 0 1g

* level flag at ground: the sink boost is not held
x1 vin 0 vsns pgpin ibd fen srv pudiff 0 boblet_diff

.control
set num_threads=1
save v(pg) v(vsns) i(vpgm) i(vsrc) i(vsup)
tran 0.5n 9u

* the operating point: pg at the level that carries the load
meas tran vpg_dc avg v(pg) from=2u to=3u
meas tran isrc_dc avg i(vsrc) from=2u to=3u
meas tran isink_dc avg i(vpgm) from=2u to=3u

* sink increase into the pin within 40 ns of the ramp start
meas tran isink_40 find i(vpgm) at=3.04u
meas tran isink_max max i(vpgm) from=3u to=3.1u
meas tran vpg_min min v(pg) from=3u to=4u
meas tran vpg_max max v(pg) from=6u to=7u

let pg_sign_mv = (vpg_min - vpg_dc)*1000
let pg_rise_mv = (vpg_max - vpg_dc)*1000
let sink_peak_ua = (isink_max - isink_dc)*1e6
let sink_40ns_ua = (isink_40 - isink_dc)*1e6
let balance_ua = isink_dc*1e6
let pass_error_ua = isrc_dc*1e6
echo pg_sign_mv = $&pg_sign_mv
echo pg_rise_mv = $&pg_rise_mv
echo sink_peak_ua = $&sink_peak_ua
echo sink_40ns_ua = $&sink_40ns_ua
echo balance_ua = $&balance_ua
echo vpg_dc_v = $&vpg_dc
echo pass_error_ua = $&pass_error_ua
.endc
.end
