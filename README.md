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

No complete CI run of this circuit exists yet. The sign-off of 2026-12-24 on a clean clone was
stopped after its trim and whole benches, because the trim bench took 300 to 680 s a run, and the
remaining benches were then run with `signoff sim` at every corner of their rows. Figures come from
the schematic, with boblet_bias and boblet_ota from their extracted layouts. Each unmet row is in
signoff/pending with its figure; rows not listed below were not measured on this circuit.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| function_tt, function | at most 2.0 % | 0.93 % | whole, three corners | met |
| vout_trim, vout_trim_mc | at most 2.0 % | no value on 60 of 63 runs | trim | missed |
| undershoot_full / overshoot_full | at most 150 mV | 173.7 / 258.7 mV | tt | missed |
| undershoot_low / overshoot_low | at most 150 mV | 165.4 / 298.9 mV | tt | missed |
| iq_full / iq_low | at most 120 / 20 uA | 66.9 / 14.4 uA | tt | met |
| startup_full / startup_low | at most 20 us | 30.7 / 31.0 us | slow_cold | missed |
| startup_overshoot | at most 60 mV | 118.1 mV | fast_hot, 10 pF | missed |
| range_switch | at most 40 mV | 456.2 mV | fast_hot, 10 pF | missed |
| ota_saturation_noload | at least 0 mV | -160.7 mV | fast_hot | missed |
| loop_gain_dc, ota_saturation, pass_saturation | | no value | slow_cold | missed |
| ota_slew_fall / ota_slew_rise | at least 1 V/us | 1.46 / 1.42 V/us (schematic); met extracted in signoff/boblet_ota.toml | slow_cold | met |
| bias_mirror_error | at most 5 % | 4.07 % | fast_hot, boblet_bias extracted | met |
| fast_path_sink | at least 50 uA | 62.4 uA schematic, 24.5 uA extracted | slow_cold | met on the schematic, missed extracted |

The three drawn blocks pass DRC and LVS in their kind-analog configurations (signoff/boblet_bias.toml,
boblet_ota.toml, boblet_diff.toml), and layout/rules.py finds no LU.b or wide-metal spacing fault in
any of them. doc/soa.md is the recorded SOA run at vin 3.6 V, fast_hot (schematic).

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
