* diff_blk: boblet_diff block bench

* vsns falls 150 mV in 40 ns at 3 us (the undershoot edge) and rises back at 6 us
* pg held at its 20 mA level through 10 kohm, with the pass gate load
.param vdd=3.3 vpg=2.2 ipg=0

* supply
vsup vin 0 {vdd}

* sense node: divider-side source with 10 ohm, ramps as the output would move
vsrc vsrc 0 pwl(0 1.2 3u 1.2 3.04u 1.05 6u 1.05 6.04u 1.2)
rsrc vsrc vsns 10

* pg: 10 kohm to its DC level, pass gate and pg wire load, through a 0 V sensor
vpgs pgs 0 {vpg}
rpg pgs pg 10k
xcg pg 0 cparasitic c=12p
vpgm pg pgpin 0

* ibd: 2.0 uA sourced in from the bias block, with its output resistance
ibd vin ibd 2u
ribd vin ibd 100meg

* full range: fen at vin, swg at 0, through the pin resistance
vfen fens 0 {vdd}
rfen fens fen 1k
vswg swgs 0 0
rswg swgs swg 1k

x1 vin 0 vsns pgpin ibd fen swg boblet_diff

.control
set num_threads=1
save v(pg) v(vsns) i(vpgm) i(vpgs)
tran 0.5n 9u

* DC balance: push - sink into pg, at rest before the ramp
meas tran ipg_dc avg i(vpgs) from=2u to=3u
meas tran vpg_dc avg v(pg) from=2u to=3u
* sink increase into the pin within 40 ns of the ramp start
meas tran isink_dc avg i(vpgm) from=2u to=3u
meas tran isink_40 find i(vpgm) at=3.04u
meas tran isink_max max i(vpgm) from=3u to=3.1u
meas tran vpg_min min v(pg) from=3u to=4u
meas tran vpg_max max v(pg) from=6u to=7u

let pg_sign_mv = (vpg_min - vpg_dc)*1000
let pg_rise_mv = (vpg_max - vpg_dc)*1000
let sink_peak_ua = (isink_max - isink_dc)*1e6
let sink_40ns_ua = (isink_40 - isink_dc)*1e6
let balance_ua = -ipg_dc*1e6
echo pg_sign_mv = $&pg_sign_mv
echo pg_rise_mv = $&pg_rise_mv
echo sink_peak_ua = $&sink_peak_ua
echo sink_40ns_ua = $&sink_40ns_ua
echo balance_ua = $&balance_ua
echo vpg_dc_v = $&vpg_dc
.endc
.end
