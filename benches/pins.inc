* regulator pins, driven as on the chip

* supply, reference and bias
Vin vin 0 {vdd}
.include reference.inc

* trim code through the pin resistance
Vt3 t3s 0 {trim3*vdd}
Rt3 t3s trim3 1k
Vt2 t2s 0 {trim2*vdd}
Rt2 t2s trim2 1k
Vt1 t1s 0 {trim1*vdd}
Rt1 t1s trim1 1k
Vt0 t0s 0 {trim0*vdd}
Rt0 t0s trim0 1k
