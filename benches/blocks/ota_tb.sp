ota_blk: boblet_ota block bench

.param vdd=3.3 full=0

* supply, the OTA's own draw through vota
vsup vin 0 {vdd}
vota vin vinota 0

* bias block from its 1 uA reference, range through the pin resistance
iref vin ibias 1u
rref vin ibias 100meg
vbon bons 0 {vdd}
rbon bons bon 1k
vfen fens 0 {full*vdd}
rfen fens fen 1k
xbias vin 0 ibias bon fen vbp ibd boblet_bias

* differentiator bias input on ibd
vibd ibd ibdload 0
xnd ibdload ibdload 0 0 sg13_hv_nmos w=4u l=2u ng=1

* inputs: soft-start node through its resistance, fb from a source with 10 ns edges
* inp steps 200 mV under inn at 2 us and 200 mV over it at 8 us
vinn inns 0 0.6
rinn inns inn 10k
xcinn inn 0 cparasitic c=0.3p
vinp inps 0 pwl(0 0.8 2u 0.8 2.01u 0.4 8u 0.4 8.01u 0.8)
rinp inps inp 1k
xcinp inp 0 cparasitic c=0.2p

* servo node held mid-rail, as the current amplifier's integrator holds it
vsrv srv 0 {vdd/2}
xota vinota 0 inp inn out vbp srv high boblet_ota
vout out pg 0

* pg load: the pass array with its Miller cmim, vout held; switches off as in the low range
vswg swgs 0 {(1-full)*vdd}
rswg swgs swg 1k
vpu pus 0 {vdd}
rpu pus pu 1k
xpass vin 0 vout pg swg pu boblet_pass
.include ../../ip/boblet_pass.spice
vhold vout 0 1.2

* drains of the current amplifier on pg, estimated
xcdiff pg 0 cparasitic c=0.3p

.control
set num_threads=1
save v(vin) v(pg) i(vout) i(vota)
tran 2n 14u

* read the slews from vin - 0.5 V to vin - 1.0 V, across the pass threshold
let drop = v(vin) - v(pg)
meas tran fall_top when drop=0.5 rise=1
meas tran fall_bottom when drop=1.0 rise=1
meas tran rise_bottom when drop=1.0 fall=1
meas tran rise_top when drop=0.5 fall=1
let slew_fall_v_us = 0.5/(fall_bottom - fall_top)/1e6
let slew_rise_v_us = 0.5/(rise_top - rise_bottom)/1e6

* read the peak OTA current into pg each way
meas tran sink_peak min i(vout) from=2u to=8u
meas tran source_peak max i(vout) from=8u to=14u
let sink_peak_ua = -sink_peak*1e6
let source_peak_ua = source_peak*1e6
echo slew_fall_v_us = $&slew_fall_v_us
echo slew_rise_v_us = $&slew_rise_v_us
echo sink_peak_ua = $&sink_peak_ua
echo source_peak_ua = $&source_peak_ua

* sweep inp in the low range: A0 at its peak, again at both ends of the output
* range (vin - 0.15 V and 0.3 V), and the quiescent current where pg sits at vin - 0.8 V
dc vinp 0.55 0.65 0.1m
let drop = v(vin) - v(pg)
let gain = -deriv(drop)
meas dc gain_low max gain
meas dc gain_top find gain when drop=0.15
meas dc gain_bottom find gain when v(pg)=0.3
meas dc iota_low find i(vota) when drop=0.8
let a0_db = db(gain_low)
let a0_top_db = db(gain_top)
let a0_bottom_db = db(gain_bottom)
let iq_low_ua = iota_low*1e6
echo a0_db = $&a0_db
echo a0_top_db = $&a0_top_db
echo a0_bottom_db = $&a0_bottom_db
echo iq_low_ua = $&iq_low_ua

* sweep again in the full range for its quiescent current
alterparam full=1
reset
dc vinp 0.55 0.65 0.1m
let drop = v(vin) - v(pg)
meas dc iota_full find i(vota) when drop=0.8
let iq_full_ua = iota_full*1e6
echo iq_full_ua = $&iq_full_ua
.endc
.end
