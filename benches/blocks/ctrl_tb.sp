ctrl_blk: enable, soft start and range sequence of boblet_ctrl

.param vdd=3.3

* supplies, block and loads apart
Vvin vin 0 {vdd}
Vload vload 0 {vdd}

* en rises at 1 us and falls at 66 us, range full from the start
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd} 66u {vdd} 66.01u 0)
Ren en_src en 1k
Vrange range_src 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 50u 0 50.01u {vdd})
Rrange range_src range 1k

* bandgap output
Vref vref_src 0 0.6
Rref vref_src vref 10k

Xctrl vin 0 en range vref vrs bon pu fen swg boblet_ctrl

* OTA input gate
XCvrs vrs 0 cparasitic c=0.3p

* bias enable inputs
XCbon bon 0 cparasitic c=0.2p

* pass gate pull-up
XMpu pg pu vload vload sg13_hv_pmos w=20u l=0.5u
Rpg pg vload 1k

* bias, Cf section and bleed switches
XCfen fen 0 cparasitic c=0.5p

* nine segment source switches
XMs1 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs2 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs3 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs4 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs5 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs6 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs7 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs8 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
XMs9 seg swg vload vload sg13_hv_pmos w=400u l=0.4u ng=40
Rseg seg vload 1k

.control
set num_threads=1
save v(vin) v(en) v(range) v(vref) v(vrs) v(pu) v(fen) v(swg) v(bon) i(Vvin)
tran 2n 70u

* thresholds from the supply
let vsup = v(vin)[0]
let vhalf = vsup/2
let vtop = vsup - 0.1
let vsettle = 0.99*0.6

* edges of the drive sources
let ten = 1.005u
let tfall = 30.005u
let trise = 50.005u
let toff = 66.005u

* soft start
meas tran t_vrs when v(vrs)=vsettle rise=1
meas tran vrs_end find v(vrs) at=65u
meas tran vref_end find v(vref) at=65u
let vrs_settle_us = (t_vrs - ten)*1e6
let vrs_final_mv = vrs_end*1e3
let vrs_offset_mv = (vrs_end - vref_end)*1e3

* pull-up release and release on disable
meas tran t_pu_on when v(pu)=vhalf rise=1
meas tran t_pu_off when v(pu)=vhalf fall=1
let pu_release_us = (t_pu_on - ten)*1e6
let pu_off_ns = (t_pu_off - toff)*1e9

* swg ramps
meas tran t_swg_en when v(swg)=0.1 fall=1
meas tran t_swg_off when v(swg)=vtop rise=1
meas tran t_swg_range when v(swg)=0.1 fall=2
meas tran t_swg_lead when v(swg)=vtop fall=2
let swg_on_en_us = (t_swg_en - ten)*1e6
let swg_off_us = (t_swg_off - tfall)*1e6
let swg_on_us = (t_swg_range - trise)*1e6

* fen order
meas tran t_fen_fall when v(fen)=vhalf fall=1
meas tran t_fen_rise when v(fen)=vhalf rise=2
let fen_fall_after_swg_ns = (t_fen_fall - t_swg_off)*1e9
let fen_rise_ns = (t_fen_rise - trise)*1e9
let swg_lead_ns = (t_swg_lead - t_fen_rise)*1e9

* supply current at rest
meas tran i_full avg i(Vvin) from=20u to=29u
meas tran i_low avg i(Vvin) from=42u to=49u
let ictrl_full_ua = -i_full*1e6
let ictrl_low_ua = -i_low*1e6
let ictrl_static_ua = ictrl_full_ua
if ictrl_low_ua > ictrl_full_ua
  let ictrl_static_ua = ictrl_low_ua
end

echo "vrs_settle_us = $&vrs_settle_us"
echo "vrs_final_mv = $&vrs_final_mv"
echo "vrs_offset_mv = $&vrs_offset_mv"
echo "pu_release_us = $&pu_release_us"
echo "pu_off_ns = $&pu_off_ns"
echo "swg_on_us = $&swg_on_us"
echo "swg_on_en_us = $&swg_on_en_us"
echo "swg_off_us = $&swg_off_us"
echo "fen_fall_after_swg_ns = $&fen_fall_after_swg_ns"
echo "fen_rise_ns = $&fen_rise_ns"
echo "swg_lead_ns = $&swg_lead_ns"
echo "ictrl_full_ua = $&ictrl_full_ua"
echo "ictrl_low_ua = $&ictrl_low_ua"
echo "ictrl_static_ua = $&ictrl_static_ua"
.endc

.end
