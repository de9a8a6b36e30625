* regulator pins, driven as on the chip

* supply and reference
Vin vin 0 {vdd}
Vref vrefs 0 0.6
Rref vrefs vref 10k
* the reference line's own capacitance; without it the vref node is so light
* that the time step collapses when the soft-start switch closes
Cref vref 0 2p

* 1 uA bias reference with its source impedance
* It runs out of compliance 0.2 V below vin, as the chip's mirror would, so the
* pin cannot float above vin while the bias block is off.
Bibias vin ibias I = 1u*min(1, max(0, (V(vin) - V(ibias))/0.2))
Ribias vin ibias 100meg

* trim code through the pin resistance
Vt3 t3s 0 {trim3*vdd}
Rt3 t3s trim3 1k
Vt2 t2s 0 {trim2*vdd}
Rt2 t2s trim2 1k
Vt1 t1s 0 {trim1*vdd}
Rt1 t1s trim1 1k
Vt0 t0s 0 {trim0*vdd}
Rt0 t0s trim0 1k
