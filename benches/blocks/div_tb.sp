div_blk: trim divider, 16 codes, both ranges, fb/vout to 100 MHz
.param vdd=3.3

* supply and held output
Vvin vin 0 {vdd}
Vvout vout 0 dc 1.2 ac 1

* logic pins: vin level through 1 kohm, 10 ns edges
* dc values set the codes for op; the pulses step +7 (0111) to -8 (1000)
Vtrim3 trim3_drive 0 dc 0 pulse(0 {vdd} 100n 10n 10n 1 2)
Vtrim2 trim2_drive 0 dc 0 pulse({vdd} 0 100n 10n 10n 1 2)
Vtrim1 trim1_drive 0 dc 0 pulse({vdd} 0 100n 10n 10n 1 2)
Vtrim0 trim0_drive 0 dc 0 pulse({vdd} 0 100n 10n 10n 1 2)
Vfen fen_drive 0 dc 0
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k
Rfen fen_drive fen 1k

* OTA gate pair on fb
Cfb fb 0 0.3p

X1 vin 0 vout fb trim3 trim2 trim1 trim0 fen boblet_div

.control
set num_threads=1
op
let vh = v(vin)
set high = "$&vh"

* all 16 codes, low range
setplot const
let ratio = vector(16)
let ideal = vector(16)
let code = 0
while code lt 16
  let k = code - 8
  let twos = k + 16*(k lt 0)
  let bit3 = $high*floor(twos/8)
  let bit2 = $high*(floor(twos/4) - 2*floor(twos/8))
  let bit1 = $high*(floor(twos/2) - 2*floor(twos/4))
  let bit0 = $high*(twos - 2*floor(twos/2))
  alter vtrim3 dc = $&bit3
  alter vtrim2 dc = $&bit2
  alter vtrim1 dc = $&bit1
  alter vtrim0 dc = $&bit0
  op
  let now = v(fb)/v(vout)
  set value = "$&now"
  setplot const
  let ratio[code] = $value
  let ideal[code] = 0.5/(1 + k/100)
  if k lt 0
    let minus = -k
    echo "ratio_minus$&minus = $value"
  else
    echo "ratio_plus$&k = $value"
  end
  let code = code + 1
end
let error = 100*abs(ratio/ideal - 1)
let ratio_err_max_pct = vecmax(error)
* change of 1/ratio per code, in percent of nominal (1/0.5)
let step = 50*(1/ratio[1,15] - 1/ratio[0,14])
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
echo "ratio_err_max_pct = $&ratio_err_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"

* current from vout, nominal code, each range
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vfen dc = 0
op
let idiv_low_ua = -1e6*i(vvout)
echo "idiv_low_ua = $&idiv_low_ua"
alter vfen dc = $high
op
let idiv_full_ua = -1e6*i(vvout)
echo "idiv_full_ua = $&idiv_full_ua"

* fb/vout, nominal code (vout carries ac 1); 1, 10, 100 MHz are
* points 150, 200, 250 of the sweep
alter vfen dc = 0
ac dec 50 1k 100meg
let ac_mag_1meg = vm(fb)[150]
let ac_phase_1meg_deg = 180/pi*vp(fb)[150]
let ac_mag_10meg = vm(fb)[200]
let ac_phase_10meg_deg = 180/pi*vp(fb)[200]
let ac_mag_100meg = vm(fb)[250]
let ac_phase_100meg_deg = 180/pi*vp(fb)[250]
echo "ac_mag_1meg = $&ac_mag_1meg"
echo "ac_phase_1meg_deg = $&ac_phase_1meg_deg"
echo "ac_mag_10meg = $&ac_mag_10meg"
echo "ac_phase_10meg_deg = $&ac_phase_10meg_deg"
echo "ac_mag_100meg = $&ac_mag_100meg"
echo "ac_phase_100meg_deg = $&ac_phase_100meg_deg"
let ac_flat_db_nominal = vecmax(abs(db(vm(fb)/vm(fb)[0])))
let ac_phase_deg_nominal = vecmax(abs(180/pi*vp(fb)))
echo "ac_flat_db_nominal = $&ac_flat_db_nominal"
echo "ac_phase_deg_nominal = $&ac_phase_deg_nominal"
set flat = "$&ac_flat_db_nominal"
set turn = "$&ac_phase_deg_nominal"

* end codes: the tap ratio leaves the cmim ratio 0.5, a doublet near 100 kHz
alter vtrim3 dc = $high
ac dec 50 1k 100meg
let flat = vecmax(abs(db(vm(fb)/vm(fb)[0])))
let turn = vecmax(abs(180/pi*vp(fb)))
if flat gt $flat
  set flat = "$&flat"
end
if turn gt $turn
  set turn = "$&turn"
end
alter vtrim3 dc = 0
alter vtrim2 dc = $high
alter vtrim1 dc = $high
alter vtrim0 dc = $high
ac dec 50 1k 100meg
let flat = vecmax(abs(db(vm(fb)/vm(fb)[0])))
let turn = vecmax(abs(180/pi*vp(fb)))
if flat gt $flat
  set flat = "$&flat"
end
if turn gt $turn
  set turn = "$&turn"
end
echo "ac_flat_db_max = $flat"
echo "ac_phase_deg_max = $turn"

* code step +7 to -8: fb settling to 0.1 % of its final value
tran 5n 20u
let final = v(fb)[length(v(fb)) - 1]
let late = (abs(v(fb)/final - 1) gt 1e-3)*vector(length(v(fb)))
let last = vecmax(late)
let settle_ns = 1e9*(time[last] - 105n)
echo "settle_ns = $&settle_ns"
.endc
.end
