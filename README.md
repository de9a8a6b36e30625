# BOBLET

BOBLET is a capacitorless 1.2 V core regulator for a microcontroller on IHP SG13G2. It takes
1.8 to 3.6 V and supplies 0 to 20 mA (full range) or 0 to 2 mA (low-power range) into 10 to
100 pF of on-chip load, with no pin and no external capacitor, from -40 to 85 C. Four trim pins
set the output over about 8 % either way in 1 % steps.

The loop follows Milliken's capless compensation. The dominant pole sits at the error amplifier's
output, which is the pass gate. A differentiator capacitor on the output drives a common-gate
current amplifier that sinks current from the pass gate as the output falls and pushes into it
as the output rises, so a fast loop answers a load edge beside the slow one. The current amplifier
is class AB with a constant quiescent; a slow servo holds its push and sink in balance by nulling
the OTA's output current, and a sink-only boost carries the large edge. The OTA's tail is
fixed, and a feed-forward output boost adds up to about 20 uA into the pass gate, either way,
when the input error leaves a 60 mV dead zone.

Every block is a hand-written SPICE subcircuit of sg13_hv devices, rppd resistors and cap_cmim
capacitors, with estimated wire loads (cparasitic) on the long nets. The divider netlist is typed
out by a short script (ip/gen_div.tcl) beside it.

## Block diagram

```
 vin ──┬──────────────┬──────────────────────────────┬─────────────────────────┐
       │              │                              │                         │
 ibias ─►[bias]── vbp ─►[ota] out ─────── pg ────────►[pass] seg 0 on vin       │
       │        ibd ──►[diff]── sink Ai·i, push ──►pg       seg 1-9 via source   │
 en ───►[ctrl]── bon, pu, fen, swg                          switches (swg)     │
 range ►[ctrl]                                              pull-up on pu      │
 vref ─►[ctrl: soft start]── vrs ─► ota (-)                      │              │
                      fb ─► ota (+)                             vout ──────────┼──► load
                      │          [diff] Cf ◄── vsns (Kelvin sense of vout) ◄───┘
 trim3..0 ──────────► [div] rppd string, 16 taps ─► fb; 30 uA bleed leg on fen
```

| block | file | what it does |
|---|---|---|
| boblet_ldo | ip/boblet_ldo.spice | top level: wires the six blocks, nothing else |
| boblet_bias | ip/boblet_bias.spice | cascoded NMOS tree from the 1 uA reference: vbp for the OTA tail, ibd for the differentiator; branches scaled by the range |
| boblet_ota | ip/boblet_ota.spice | PMOS-input symmetric OTA, B = 1, fixed 4 / 1 uA tail; a boost pair on the same tail drives dead-zone current comparators and mirrors that sink or source about 20 uA (low range) into pg on an input error above about 60 mV |
| boblet_diff | ip/boblet_diff.spice | Cf (2.28 pF full, 1.50 pF low) into a regulated class-AB common gate; sink through 1:1 PMOS and 1:6 NMOS mirrors, push through NMOS and 1:6 PMOS mirrors, 1.3 uA input quiescent; servo on the push quiescent from the OTA's replicas (srv), held in reset about 10 us after pu; sink-only boost |
| boblet_pass | ip/boblet_pass.spice | ten 300 um x 0.5 um PMOS segments, nine behind PMOS source switches; 7 pF Miller cmim from pg to the drains; pg pull-up |
| boblet_div | ip/boblet_div.spice | 2046-unit rppd string, 16 taps, NMOS mux tree (offset binary), compensating capacitors at fb, 30 uA bleed leg |
| boblet_ctrl | ip/boblet_ctrl.spice | Schmitt inputs, soft start of the reference (tau 1.85 us), pull-up release timer, range sequence with 2 us ramps of the source switches |

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| vin, vss | supply | 1.8-3.6 V, 0 | input and ground |
| vout | output | 1.200 V | pass drains, to the load |
| vsns | input | vout | Kelvin sense of vout for the divider and Cf, tied to vout at the load |
| vref | input | 0.6 V | from the chip's bandgap |
| ibias | input | 1 uA | sunk into the bias block |
| en | input | vin logic | 1 = on; 0 = pg at vin, bias off, soft start reset |
| range | input | vin logic | 1 = full 20 mA range, 0 = low-power 2 mA range |
| trim3..0 | input | vin logic | two's complement k = -8..+7, Vout = 1.200 V x (1 + k/100); 0000 is nominal |

The load may rise above 2 mA only 3 us after range rises, and must fall to 2 mA or less before
range falls.

## Results

From the CI run of 2026-12-24 on a clean clone (`bash .ci/run`, SIGNOFF OPEN, make test took 2441 s on 8 cores; an earlier run of the same circuits took 2300 s), every figure from the schematic; no block is drawn yet. The worst value is taken from spec/values.csv of that run; for vout_trim, vout_trim_mc, vout_untrimmed and pm_low, where some runs stopped with a time-step collapse (design notes) and the run wrote no row values, it is read from the run folders' logs. Each unmet row is in signoff/pending with its figure.

| row | limit | worst value | where | netlist | status |
|---|---|---|---|---|---|
| function_tt | at most 2.0 % | 0.8511 % | tt (1 values) | schematic | met |
| function | at most 2.0 % | 1.934 % | fast_hot (3 values) | schematic | met |
| vout_trim | at most 2.0 % | 7.02 % | slow_cold (tt 5.35 %; fast_hot gave no value) | schematic | missed, 2 of 3 runs |
| vout_trim_mc | at most 2.0 % | 124 % | worst of the 20 seed runs that ran; 40 of 60 gave no value | schematic | missed |
| vout_untrimmed | reported (stretch) | -100 % to +20.5 % | the 20 seed runs that ran (5 did not start at 1 mA); nominal tt +0.47 % | schematic | not measured as a statistic |
| pm_full | at least 45 deg | 89.84 deg | slow_cold cload=10p iload=0 range=1 (24 values) | schematic | met |
| pm_low | at least 45 deg | 51.2 deg | fast_hot cload=10p iload=2m range=0 (17 of 18 points; slow_cold 100p 2m gave no value) | schematic | met where measured |
| undershoot_full | at most 150 mV | 140.1 mV | fast_hot ihi=20m ilo=100u range=1 (3 values) | schematic | met |
| overshoot_full | at most 150 mV | 171 mV | slow_cold ihi=20m ilo=100u range=1 (3 values) | schematic | missed |
| undershoot_low | at most 150 mV | 148.8 mV | fast_hot ihi=2m ilo=10u range=0 (3 values) | schematic | met |
| overshoot_low | at most 150 mV | 119.3 mV | fast_hot ihi=2m ilo=10u range=0 (3 values) | schematic | met |
| iq_full | at most 120 uA | 88.45 uA | tt range=1 (1 values) | schematic | met |
| iq_low | at most 20 uA | 19.72 uA | tt range=0 (1 values) | schematic | met |
| loop_gain_dc | at least 40 dB | 42.02 dB | slow_cold iload=20m range=1 (1 values) | schematic | met |
| ota_saturation | at least 0 mV | -156.1 mV | slow_cold iload=20m range=1 (1 values) | schematic | missed |
| pass_saturation | at least 0 mV | 270.1 mV | slow_cold iload=20m range=1 (1 values) | schematic | met |
| startup_full | at most 20 us | 11.47 us | slow_cold range=1 rload=1e9 (6 values) | schematic | met |
| startup_low | at most 20 us | 30.48 us | slow_cold range=0 rload=1e9 (6 values) | schematic | missed |
| range_switch | at most 40 mV | 292.7 mV | fast_hot cload=10p iload=1m (6 values) | schematic | missed |
| model_agreement | at most 20 % | none | no model bench yet | | not measured |
| psrr_1k | at least 40 dB (stretch) | 43.63 dB | fast_hot iload=10m range=1 (3 values) | schematic | met |
| noise | at most 80 uVrms (stretch) | 1405 uVrms | fast_hot iload=10m range=1 (3 values) | schematic | missed |
| startup_overshoot | at most 60 mV | 0.242 mV | slow_cold cload=10p range=1 (12 values) | schematic | met |
| range_ready | at most 150 mV | 69.62 mV | fast_hot cload=100p tready=3u (3 values) | schematic | met |
| fast_path_sign | at most -10 mV | -37.8 mV | slow_cold (3 values) | schematic | met |
| fast_path_sink | at least 50 uA | 15.3 uA | slow_cold (3 values) | schematic | missed |
| ota_saturation_noload | at least 0 mV | 192.2 mV | fast_hot iload=0 range=1 (1 values) | schematic | met |


## Running it

You need ngspice (45 or later), the IHP SG13G2 PDK under `PDK_ROOT`, Tcl (tclsh with tcltest),
GNU make, and `signoff`, the project's sign-off command. Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list
(signoff/pending).

| command | what it does |
|---|---|
| `make` | simulates the whole circuit at the typical corner and prints its figures |
| `make test` | runs the unit tests of the bench measurements, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `signoff sim signoff/boblet.toml BENCH --corner tt` | runs one bench at one corner while you design |
| `make divider` | types out ip/boblet_div.spice again from ip/gen_div.tcl |

CI (.ci/run) installs what it needs, runs `make test` with an empty HOME, and passes on
SIGNOFF OPEN; SIGNOFF FAIL fails it.

## Files

| path | contents |
|---|---|
| ip/ | the blocks, one subcircuit a file, and the divider's generator |
| benches/ | ngspice decks (whole, step, iq, startup, rangesw, rangeload, stab, psrr, noise), the command benches trim.tcl and loopgain.tcl, block benches under benches/blocks/, their measurement library under benches/lib/ |
| signoff/ | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| tests/ | unit tests of the measurement library |
| doc/ | loop plan, review table, design review, design notes |
