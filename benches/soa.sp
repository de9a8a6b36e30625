BOBLET safe operating area at the highest supply
* run by benches/soa.tcl, which adds the device voltage listing
.param vdd=3.6 cload=100p trim3=0 trim2=0 trim1=0 trim0=0
.include pins.inc
.include ../ip/boblet_ldo.spice

* enable, 20 mA step, range full -> low -> full, disable
Ven ens 0 PWL(0 0 1u 0 1.01u {vdd} 85u {vdd} 85.01u 0)
Ren ens en 1k
Vrg rgs 0 PWL(0 {vdd} 55u {vdd} 55.01u 0 70u 0 70.01u {vdd})
Rrg rgs range 1k

Xdut vin 0 vout vsns vref ibias en range trim3 trim2 trim1 trim0 boblet_ldo
Vsns vout vsns 0
Cl vsns 0 {cload}
Il vsns 0 PWL(0 0 20u 0 21u 100u 30u 100u 31u 20m 45u 20m 46u 100u)

.control
set num_threads=1
tran 20n 95u
.endc
.end
