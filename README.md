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
the OTA's output current, and a sink-only boost carries the large edge. In the full range an edge
detector on the output drives a push boost into the pass gate as the output rises fast. The OTA's tail is
fixed, and a feed-forward output boost adds up to about 20 uA into the pass gate, either way,
when the input error leaves a 60 mV dead zone. A level flag from the OTA, raised while it sources
1.375 times what it sinks (the output some 25 mV above target), holds the sink boost off while it
is raised. The flag follows the OTA's output current and lags a fast output by a few hundred
nanoseconds, so after a release with 10 pF the boost still fires on the dip that follows, and a
few times more while the output rings, for up to a few microseconds. In the low range a floor under
the gate of the common gate's NMOS side keeps those pulses from building into a cycle in the nominal
circuit; four of 20 mismatch seeds (5 of 80 runs) of that release still cycle at -40 C
(signoff/pending).

Every block is a hand-written SPICE subcircuit of sg13_hv devices, rppd resistors and cap_cmim
capacitors, with estimated wire loads (cparasitic) on the long nets. The divider netlist is typed
out by a short script (ip/gen_div.tcl) beside it.

## Block diagram

```
 vin ──┬──────────────┬──────────────────────────────┬─────────────────────────┐
       │              │                              │                         │
 ibias ─►[bias]── vbp ─►[ota] out ─────── pg ────────►[pass] seg 0 on vin      │
       │        ibd ──►[diff]◄── high, level flag         seg 1-9 via source   │
       │               [diff]── sink Ai·i, push ──►pg     switches (swg)       │
 en ───►[ctrl]── bon, pu, fen, swg                          pull-up on pu      │
 range ►[ctrl]                                                                 │
 vref ─►[ctrl: soft start]── vrs ─► ota (-)                      │             │
                      fb ─► ota (+)                             vout ──────────┼──► load
                      │          [diff] Cf ◄── vsns (Kelvin sense of vout) ◄───┘
 trim3..0 ──────────► [div] rppd string, 16 taps ─► fb; 30 uA bleed leg on fen
```

| block | file | what it does |
|---|---|---|
| boblet_ldo | ip/boblet_ldo.spice | top level: wires the six blocks, nothing else |
| boblet_bias | ip/boblet_bias.spice | cascoded NMOS tree from the 1 uA reference: vbp for the OTA tail, ibd for the differentiator; branches scaled by the range |
| boblet_ota | ip/boblet_ota.spice | PMOS-input symmetric OTA, B = 1, fixed 4 / 1 uA tail; a boost pair on the same tail drives dead-zone current comparators and mirrors that sink or source about 20 uA (low range) into pg on an input error above about 60 mV; a level flag (high) to boblet_diff while it sources 1.375x what it sinks |
| boblet_diff | ip/boblet_diff.spice | Cf (2.28 pF full, 1.50 pF low) into a regulated class-AB common gate; sink through 1:1 PMOS and 1:6 NMOS mirrors, push through NMOS and 1:6 PMOS mirrors, 1.3 uA input quiescent; servo on the push quiescent from the OTA's replicas (srv), carrying an offset of a sixth of ibd into the push diode so that mismatch leaves it inside its range, held in reset about 10 us after pu; sink-only boost, held off until the servo is released and while the OTA's level flag conducts; in the low range, a follower that stops the common gate's NMOS gate 0.3 to 0.5 V under its rest level; edge detector and full-range rise boost |
| boblet_pass | ip/boblet_pass.spice | ten 300 um x 0.5 um PMOS segments, nine behind PMOS source switches; 7 pF Miller cmim from pg to the drains; pg pull-up |
| boblet_div | ip/boblet_div.spice | 2046-unit rppd string, 16 taps, NMOS mux tree (offset binary), compensating capacitors at fb, 30 uA bleed leg |
| boblet_ctrl | ip/boblet_ctrl.spice | Schmitt inputs, soft start of the reference (tau 2.2 us), pull-up release timer, range sequence with 2 us ramps of the source switches |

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

The figures below come from the last CI run, `make test` on a clean clone of commit 82e9ec2
(2026-12-30, SIGNOFF OPEN; the run of 8ee6be0, the same netlists, gave the same figures), with
boblet_bias, boblet_ota and boblet_diff simulated from their extracted layouts (fingers joined) and
boblet_pass, boblet_div and boblet_ctrl from their schematics. Every missed row is in
signoff/pending with its figure.

Each worst value is taken over the three sign-off corners and over the conditions of its row.
The corners are tt (typical transistors and passives, 3.3 V, 27 C), slow_cold (ss, 1.8 V, -40 C,
worst-case passives) and fast_hot (ff, 3.6 V, 85 C, best-case passives).

| row | limit | worst value | where | status |
|---|---|---|---|---|
| function_tt, function | at most 2.0 % | 0.25 / 0.80 % | tt / slow_cold | met |
| vout_trim | at most 2.0 % | 0.62 % | fast_hot | met |
| vout_trim_mc | at most 2.0 % | 0.85 % | tt seed 16 | met |
| vout_untrimmed (stretch) | reported | -1.01 to +0.20 % over the 60 runs | | printed |
| pm_full | at least 45 deg | 64.9 deg | fast_hot, 10 pF, 200 uA | met |
| pm_low | at least 45 deg | 67.8 deg | fast_hot, 10 pF, 200 uA | met |
| loop_minimum_phase_full / _low (own) | within 10 deg of 0 at 1 Hz | -1.11 / -2.92 deg | tt, 100 pF | met |
| undershoot_full / overshoot_full | at most 150 mV | 179.4 / 146.3 mV | slow_cold / fast_hot | missed / met |
| undershoot_low / overshoot_low | at most 150 mV | 215.1 / 370.9 mV | slow_cold / fast_hot | missed |
| release_settled_full / _low (own) | at most 2 % | 0.99 / 1.71 % | slow_cold, 10 pF | met |
| release_settled_low_cold (own) | at most 2 % | 0.85 % | fast_hot at -40 C, 10 pF, no load | met |
| iq_full / iq_low | at most 120 / 20 uA | 69.8 / 15.2 uA | tt | met |
| loop_gain_dc | at least 40 dB | 94.9 dB | slow_cold, 1.8 V, 20 mA | met |
| ota_saturation / pass_saturation | at least 0 mV | 131 / 261 mV | slow_cold, 1.8 V, 20 mA | met |
| ota_saturation_noload (own) | at least 0 mV | 220 mV | fast_hot, no load | met |
| startup_full / startup_low | at most 20 us | 31.9 / 32.0 us | slow_cold | missed |
| startup_overshoot (own) | at most 60 mV | 49.1 mV | fast_hot, 10 pF, low range | met |
| range_switch | at most 40 mV | 284 mV | tt, 100 pF, return to the full range 20 us after leaving it | missed |
| range_ready (own) | at most 150 mV | 94.5 mV | slow_cold | met |
| fast_path_sign / fast_path_sink (own) | at most -10 mV / at least 50 uA | -231 mV / 65.8 uA | slow_cold | met |
| ota_slew_fall / ota_slew_rise (own) | at least 1 V/us | 1.41 / 1.48 V/us | slow_cold | met |
| diff_balance_0ma / 1ma / 20ma (own) | sigma at most 0.12 / 0.19 / 0.68 uA | 0.044 / 0.044 / 0.044 uA | tt | met |
| diff_saturation_noload (own) | at least 0 mV | 133 mV | fast_hot | met |
| settled-Vout rows (own) | at most 2 % | 1.01 % | step, full range, tt | met |
| trim_step_min / trim_step_max (own) | 0.9 to 1.1 % a code | 0.94 / 1.07 % | div_blk | met |
| psrr_1k (stretch) | at least 40 dB | 43.7 dB | slow_cold | met, printed |
| noise (stretch) | at most 80 uVrms | 302 uVrms | fast_hot | missed, printed |
| bias_mirror_error (boblet_bias) | at most 5 % | 4.07 % | fast_hot | met |

The overshoot_full figure is met at these corners but fails at 1.8 V and 85 C in the full range
with 100 pF, at typical, slow and fast transistors (162.4, 167.0 and 157.8 mV with the tt,
slow_cold and fast_hot passives, `signoff sim step` on this circuit outside CI, core extracted). There the OTA
pulls pg up too slowly, so Vout rises through the whole 1 us release. The range_switch figure
comes from a return to the full range 20 us after leaving it, before Vout has settled in the low
range. A switch up from a settled low range moves Vout further. After either switch, Vout can stay
more than 2 % off for tens of microseconds, even at a constant load, while the servo rebalances.

Over the 60 trim runs (20 seeds at each corner) every trimmed Vout lies within 0.85 %, and over
the 60 diff_balance runs the current amplifier leaves -0.149 to +0.020 uA net in pg. A circuit
change that renumbers the extracted netlist's devices draws the seeds anew.

Some figures keep little margin: overshoot_full (3.7 mV at fast_hot), startup_overshoot (10.9 mV
at fast_hot, 10 pF, low range) and release_settled_low (0.29 % at slow_cold); undershoot_low is
met at tt and fast_hot with 6.6 and 9.5 mV to spare (143.4 and 140.5 mV) and missed at slow_cold.

The three drawn blocks pass DRC, LVS and their own rows in their kind-analog configurations
(signoff/boblet_bias.toml, boblet_ota.toml and boblet_diff.toml, each SIGNOFF PASS in the last
CI run), and layout/rules.py finds no LU.b or wide-metal spacing fault in any of them. The whole
circuit simulates the three drawn blocks from Magic's extraction with each device's fingers joined
into one instance (layout/fingers.py), which keeps their wiring capacitance. With a device for
each finger an earlier sign-off took 337 CPU-minutes (trim 191 s a run, against 62 s with the
fingers joined on the same machine).

doc/soa.md is the recorded SOA run at vin 3.6 V, fast_hot, and doc/crossings.md the crossing
runs, both made with `make soa` and `make crossings` on this circuit (the SOA run on the
schematic, the crossings with bias, OTA and boblet_diff extracted).

## Sign-off time

The last CI run took 2218 s wall on 8 cores for `make test` and 12119 CPU-seconds (12021 s user,
99 s system), or 202 CPU-minutes, over the 150 that a 2-core CI machine allows (signoff/pending); the
run of 8ee6be0 before it took 181. In that run every bench took 1.6 to 2.5 times its CPU-seconds of
the run of 3dc5c09 (101 CPU-minutes), those whose circuits did not change (ota_blk, div_blk, iq) as
much as the others, and one ota_blk run alone at tt took 14.8 s afterwards on the same machine
against a mean of 7 s in that run, so the rise is most likely the machine's speed; it is not traced
further. Three step runs by hand shared the machine for about five minutes of that sign-off;
nothing else ran beside the last one. The runs of the circuit before the servo offset took 66 to 72
CPU-minutes: trim's mean run rose from 36 to 57 s and stab's from 11 to 16 s with that circuit, a
cause not traced further. The Makefile runs at most six simulations at once (SIGNOFF_JOBS): with
eight at once the run of 6e5d5c0 took 155 CPU-minutes, while a trim run then cost 57 to 60
CPU-seconds alone or six at once on that machine. Each bench's share of the models configuration,
from `make times` in the last run:

| bench | runs | seconds | mean a run | longest run | share |
|---|---|---|---|---|---|
| trim | 63 | 7337 | 116 | 184 | 64.7 % |
| stab | 42 | 1370 | 33 | 46 | 12.1 % |
| step | 14 | 606 | 43 | 56 | 5.3 % |
| startup | 24 | 535 | 22 | 33 | 4.7 % |
| rangesw | 6 | 523 | 87 | 107 | 4.6 % |
| servo_blk | 61 | 339 | 6 | 9 | 3.0 % |
| rangeload | 3 | 129 | 43 | 46 | 1.1 % |
| whole | 3 | 100 | 33 | 34 | 0.9 % |
| diff_blk | 3 | 92 | 31 | 31 | 0.8 % |
| psrr | 3 | 75 | 25 | 27 | 0.7 % |
| noise | 3 | 67 | 22 | 25 | 0.6 % |
| loopgain | 2 | 65 | 32 | 42 | 0.6 % |
| iq | 2 | 55 | 28 | 32 | 0.5 % |
| ota_blk | 3 | 35 | 12 | 13 | 0.3 % |
| div_blk | 3 | 12 | 4 | 4 | 0.1 % |
| all | 235 | 11340 | | | 100 % |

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
| `make layout`, `make rules`, `make plots` | draws the three blocks, measures their LU.b and wide-metal spacing, and redraws their pictures in doc/ |
| `make soa`, `make crossings` | the recorded SOA run (doc/soa.md) and the crossings beyond the sign-off corners (doc/crossings.md) |
| `make times` | each bench's runs and seconds in the last sign-off |

CI (.ci/run) installs what it needs, runs `make test` with an empty HOME, and passes on
SIGNOFF OPEN; SIGNOFF FAIL fails it.

## Files

| path | contents |
|---|---|
| ip/ | the blocks, one subcircuit a file, and the divider's generator |
| benches/ | ngspice decks (whole, step, iq, startup, rangesw, rangeload, stab, psrr, noise), the command benches trim.tcl, stab.tcl, settled.tcl, loopgain.tcl, servo.tcl and soa.tcl, block benches under benches/blocks/, the crossings under benches/crossings/, their measurement library under benches/lib/, and times.tcl, which sums each bench's run time |
| signoff/ | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| layout/ | the Magic Tcl script of each drawn block, their shared helpers, the EXTBlock step, the LU.b and wide-metal rule script and the plot script |
| tests/ | tcltest cases of the measurement library, the SOA listing, the run-time report and the rule script; the planted faults that the sign-off applies (tests/faults/) |
| doc/ | loop plan, review table, design review, design notes, the SOA record, the crossings record and the layout pictures |
