* reference and bias pins, driven as on the chip

* 0.6 V reference through its source impedance, with the line's own capacitance
Vref vrefs 0 0.6
Rref vrefs vref 10k
Cref vref 0 2p

* 1 uA bias reference with its source impedance
* It runs out of compliance 0.2 V below vin, as the chip's mirror would, so the
* pin cannot float far above vin while the bias block is off.
Bibias vin ibias I = 1u*min(1, max(0, (V(vin) - V(ibias))/0.2))
Ribias vin ibias 100meg
