* boblet_diff: differentiator and current amplifier
.subckt boblet_diff vin vss vout pg ibd fen srv pu high

* bias from ibd: 2.0 uA full, 0.5 uA low
XMbi ibd ibd vss vss sg13_hv_nmos w=6u l=2u ng=6
XMnp pb ibd vss vss sg13_hv_nmos w=1u l=2u ng=1
XMpb pb pb vin vin sg13_hv_pmos w=1u l=1u ng=1
XMtop gn pb vin vin sg13_hv_pmos w=6u l=1u ng=6

* differentiator capacitor, a section joined in the full range
* The low range runs a quarter of the current, so it takes two thirds of Cf
* to keep its fast loop inside the phase budget. The parked plate is held
* within 0.1 V of x by a filtered copy of the ibd diode voltage, so joining
* it moves x little and its current never reaches the bias line.
XCf0 vout x cap_cmim w=31.6u l=31.6u
XCf1 vout xf cap_cmim w=22.8u l=22.8u
XMj xf fen x vss sg13_hv_nmos w=20u l=0.6u ng=4
XMh xf fenb xp vss sg13_hv_nmos w=1u l=0.6u ng=1
XRp ibd xp vss rhigh w=0.5u l=100u b=0
XCp xp vss cap_cmim w=26u l=26u
XMfp fenb fen vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMfn fenb fen vss vss sg13_hv_nmos w=1u l=0.6u ng=1


* regulated class-AB common gate
* x sits one amplifier Vgs above ground. The amplifier MA1/MA2 splits the
* 2 uA of XMtop about 5:1, so the diodes MBN and MBP carry about 1/3 uA and
* the 4x copies MN and MP the 1.4 uA quiescent. MP and MBP sit in a well of
* their own on x, since a body on vin would cut them off.
XMa1 gn x vss vss sg13_hv_nmos w=5u l=3u ng=5
XMa2 gp x vss vss sg13_hv_nmos w=1u l=3u ng=1
XMbn gn gn x vss sg13_hv_nmos w=2.8u l=0.7u ng=1
XMn dn gn x vss sg13_hv_nmos w=11.2u l=0.7u ng=4
XMbp gp gp x x sg13_hv_pmos w=8u l=0.4u ng=2
XMp dp gp x x sg13_hv_pmos w=32u l=0.4u ng=8

* floor under gn in the low range
* A fast rise lifts x, and XMa1 pulls gn to ground, cutting off XMbn and XMn.
* XMtop's 0.5 uA needs about 0.3 us to bring gn back, while the PMOS side
* drains x below its rest level, so XMn returns with some 100 mV of extra Vgs
* and its spike fires the sink boost. At light load with 10 pF a boost lifts
* Vout 100 to 250 mV, which is the next fast rise. XMgf stops gn 0.3 to 0.5 V
* under its rest level instead. Its gate sits on two long diodes fed from pb,
* which track gn's two Vgs and leave XMgf about 0.5 V of Vgs and 1 nA at most
* at rest. It is off in the full range, where it raises the 20 mA undershoot
* at fast_hot.
XMgs gss fen vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMgr gs pb gss vin sg13_hv_pmos w=1u l=1u ng=1
XMgb gs gs ga vss sg13_hv_nmos w=0.5u l=10u ng=1
XMga ga ga vss vss sg13_hv_nmos w=0.5u l=10u ng=1
XMgf vin gs gn vss sg13_hv_nmos w=1u l=0.6u ng=1

* sink path: 1:1 PMOS mirror, 1:6 NMOS mirror into pg
XMpd dn dn vin vin sg13_hv_pmos w=12.8u l=0.8u ng=4
XMpc nd2 dn vin vin sg13_hv_pmos w=12.8u l=0.8u ng=4
XMnd2 nd2 nd2 vss vss sg13_hv_nmos w=1u l=1.5u ng=1
XMsk pg nd2 vss vss sg13_hv_nmos w=6u l=1.5u ng=6

* push path: 3/4 NMOS mirror plus the servo, 1:6 PMOS mirror into pg
XMnd dp dp vss vss sg13_hv_nmos w=24u l=1u ng=8
XMnc pd2 dp vss vss sg13_hv_nmos w=18u l=1u ng=6
XMpd2 pd2 pd2 vin vin sg13_hv_pmos w=2u l=1u ng=1
XMpu pg pd2 vin vin sg13_hv_pmos w=12u l=1u ng=6

* servo on the push quiescent
* The OTA's replicas meet on sv, whose 20 pF and their output resistance
* make the integrator. XMsv adds its current to the push diode over 0.55
* Mohm of rhigh, which holds its transconductance near 1.5 uS and sets its
* current range above its rest at 1.8 V, where the replicas leave sv the
* least headroom. The DC gain falls at 20 mA, where the OTA's tracking tail
* raises the replicas' current.
XMsv pd2 sv ssv vss sg13_hv_nmos w=2u l=1u ng=1
XRs1 ssv rs1 vss rhigh w=0.5u l=92.5u b=0
XRs2 rs1 vss vss rhigh w=0.5u l=92.5u b=0
XCs1 sv vss cap_cmim w=58u l=58u
XCs2 sv vss cap_cmim w=58u l=58u
XCs3 sv vss cap_cmim w=58u l=58u
XCs4 sv vss cap_cmim w=58u l=58u

* servo offset, a fraction of the block's bias
* XMnc leaves the servo about a quarter of the push diode's current, and the
* mirrors' mismatch moves that need by about 9 % of it sigma, so the servo's
* range below its rest would be only 2 to 3 sigma. XMof feeds pd2 a sixth of
* ibd from vin past the diode (1/3 uA full, 1/12 uA low), which the servo
* then carries too, so it rests about twice as far above its lower rail.
* Its diode pbo is fed apart from pb, since XMtop's gate moves pb some 40 mV
* on a load edge.
XMno pbo ibd vss vss sg13_hv_nmos w=1u l=2u ng=1
XMpo pbo pbo vin vin sg13_hv_pmos w=1u l=1u ng=1
XMof pd2 pbo vin vin sg13_hv_pmos w=1u l=1u ng=1

* servo reset
* While pu is low and for about 10 us after it rises, the replicas are cut
* off sv and sv is held at the level of a 24x copy of XMsv and its resistor,
* fed only then with 24x the servo's rest current, offset included: 16 uA
* charge 20 pF within a microsecond in the full range, 4 uA in the low. The
* feed hangs on pbo: on pb its 48 gates would slow XMtop's gate, at a cost
* of 6 degrees of pm_full at fast_hot.
XMsa srv rel sv vss sg13_hv_nmos w=1u l=0.6u ng=1
XMsb srv relb sv vin sg13_hv_pmos w=1u l=0.5u ng=1
XMra sv relb vpre vss sg13_hv_nmos w=8u l=0.6u ng=4
XMrb sv rel vpre vin sg13_hv_pmos w=8u l=0.5u ng=4
XMpre1 pre1 pbo vin vin sg13_hv_pmos w=48u l=1u ng=48
XMpre2 vpre preg pre1 vin sg13_hv_pmos w=4u l=0.5u ng=2
XMpre vpre vpre spre vss sg13_hv_nmos w=48u l=1u ng=24
XRp1 spre vss vss rhigh w=5.56u l=92.5u b=0

* precharge switch opened over about 0.5 us
* Opened at once, it let pre1 jump to vin, and XMpre1's gate charge lifted
* its bias line by 33 mV, so Vout fell 22 mV at 10 pF as the servo was
* released.
XRg1 rel rg1 vss rhigh w=0.5u l=92.5u b=0
XRg2 rg1 rg2 vss rhigh w=0.5u l=92.5u b=0
XRg3 rg2 rg3 vss rhigh w=0.5u l=92.5u b=0
XRg4 rg3 preg vss rhigh w=0.5u l=92.5u b=0
XCg preg vss cap_cmim w=18u l=18u

* sink boost held off while pu is high and the servo in reset
* At zero load with 10 pF a boost fired during start-up lifts Vout past the
* OTA's source-boost threshold, and the two boosts then cycle every 200 ns.
* The pair is off while pu is low, so the block bench still sees the boost.
XMhr nb relb bh vss sg13_hv_nmos w=1u l=0.6u ng=1
XMhp bh pu vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* level flag from the OTA: sink boost held, push added
* With 10 pF and no load the output falls on the bleed as fast as on a load
* edge, and a boost fired there lifted Vout high again, a cycle of about
* 0.2 us. The OTA's flag current enters XMhd while Vout is some 25 mV or more
* above target; XMhl takes 4x it from nb, and XMqo pushes 4x into pg. A 13x
* hold delayed the boost for a 20 mA edge that came while the range switch
* still held Vout high, and a 16x push turned the zero-load start-up in the
* low range into a slow cycle.
XMhd high high vss vss sg13_hv_nmos w=1u l=4u ng=1
XMhl nb high vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1
XMqc qd high vss vss sg13_hv_nmos w=2u l=4u ng=2
XMqd qd qd vin vin sg13_hv_pmos w=1u l=1u ng=1
XMqo pg qd vin vin sg13_hv_pmos w=2u l=1u ng=2

* servo kept from winding on the flag
* A release with 10 pF in the low range leaves the OTA sourcing its whole
* branch for about 2 us, which wound the servo's push up by some 0.5 uA at
* pg, and Vout then settled 40 to 50 mV low for tens of microseconds. XMkc
* sinks 0.6x the flag current from sv, about half the replicas' push at full
* steer. It stays well under 1.375x, the gain at which it cancels the
* replicas' slope, so that a threshold offset which lets the flag conduct at
* rest only moves the servo's balance. At 2.5x, with the threshold then set
* by a copy of ibd here, an 11 mV offset on that copy held sv at its rail
* and Vout 22 to 33 mV high.
XMkc sv high vss vss sg13_hv_nmos w=0.6u l=4u ng=1

* reset timer: pu delayed by rhigh and cmim, charged only while pu is high
* The first inverter is long, to cap its current while dl passes mid-rail.
XMip pub pu vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMin pub pu vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMdc dcs pub vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XRd1 dcs rd1 vss rhigh w=0.5u l=200u b=0
XRd2 rd1 rd2 vss rhigh w=0.5u l=200u b=0
XRd3 rd2 rd3 vss rhigh w=0.5u l=200u b=0
XRd4 rd3 rd4 vss rhigh w=0.5u l=200u b=0
XRd5 rd4 dl vss rhigh w=0.5u l=200u b=0
XCd dl vss cap_cmim w=58u l=58u
XMdd dl pub vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMi2p relb dl vin vin sg13_hv_pmos w=0.5u l=4u ng=1
XMi2n relb dl vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XMi3p rel relb vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMi3n rel relb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* sink-only boost
* A copy of the sink path's input current meets 1.5 times the push path's.
* At rest the second is 1.5x the first, so nb sits near ground; on a large
* fall the first rises as the second falls, and 13x the excess is sunk from
* pg. A 3x margin at rest left the boost too late at slow_cold. The copies
* carry the full input currents, twice the first ones, into an output of half
* the size, because the drawn nb has some 30 fF of wiring and the boost must
* still fire within 40 ns at slow_cold; the gain from the input is unchanged.
* On a 2 mA edge from 10 uA with 100 pF the boost lowers pg in bursts, and
* the undershoot is the last dip before the edge ends: 12x left it a few
* millivolts over 150 mV at tt and fast_hot, while 14x and more leave Vout
* high for microseconds after a light-load release with 10 pF at slow_cold.
XMbc nb dn vin vin sg13_hv_pmos w=12.8u l=0.8u ng=4
XMbt nb dp vss vss sg13_hv_nmos w=36u l=1u ng=6
XMbd nb nb vss vss sg13_hv_nmos w=1u l=0.5u ng=1
XMbo pg nb vss vss sg13_hv_nmos w=13.02u l=0.5u ng=6

* edge detector
* Ce couples vout onto y, an NMOS diode fed 2 Iq, Iq being a quarter of the
* pb diode current. The diode current follows 2 Iq + Ce dVout/dt with a time
* constant of about 0.3 us (Ce nUT over the diode current), so a 1 us load
* release is seen within a few tens of millivolts of Vout, where the common
* gate input sees only a few percent of its quiescent.
XCe vout y cap_cmim w=31.6u l=31.6u
XMyq y pb vin vin sg13_hv_pmos w=2u l=4u ng=2
XMyd y y vss vss sg13_hv_nmos w=2u l=4u ng=1

* rise boost: 4 diode copies against 12 Iq, 48x the excess into pg
* It pushes once the diode carries 1.5 times its rest current and is off at
* rest. It is held off while the servo is reset, where it would fight the
* soft-started rise of Vout, and in the low range, where Iq is a quarter and
* the boost would fire on the slow loop's own settling.
XMrc nr y vss vss sg13_hv_nmos w=8u l=4u ng=4
XMrt nr pb vin vin sg13_hv_pmos w=12u l=4u ng=12
XMrd nr nr vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMro pg nr vin vin sg13_hv_pmos w=48u l=0.5u ng=48
XMrh nr rel vin vin sg13_hv_pmos w=1u l=0.5u ng=1
XMrl nr fen vin vin sg13_hv_pmos w=1u l=0.5u ng=1
.ends boblet_diff
