* bias_blk: boblet_bias block bench

* bon rises at 2 us (full range), fen falls at 20 us (low range), bon falls at 40 us (off)
* full sampled 14-19 us, low 34-39 us, off 54-59 us
.param vdd=3.3

* supply; the block's own draw through vblk, loads straight from vin
vsup vin 0 {vdd}
vblk vin vinblk 0

x1 vinblk 0 ibias bon fen vbp ibd boblet_bias

* reference: 1 uA with 100 Mohm across it
iref vin ibias 1u
rref vin ibias 100meg

* logic through 1 kohm, 10 ns edges
vbon bonsrc 0 pwl(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0)
rbon bonsrc bon 1k
vfen fensrc 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rfen fensrc fen 1k

* OTA tail: eight units, drain at vin - 0.4 V (1.8 V, ss, -40 C)
xta1 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta2 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta3 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta4 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta5 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta6 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta7 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xta8 ta vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
vta ta tahold 0
vtahold tahold 0 {vdd-0.4}

* the same eight units with their drain at vin - 1.5 V
* a second set on vbp only doubles the gate load; DC is unchanged
xtb1 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb2 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb3 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb4 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb5 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb6 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb7 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
xtb8 tb vbp vin vin sg13_hv_pmos w=4u l=2u ng=1
vtb tb tbhold 0
vtbhold tbhold 0 {vdd-1.5}

* vbp route to the OTA
xcw vbp 0 cparasitic c=50f

* ibd into the differentiator's diode
vibd ibd ibdload 0
xnd ibdload ibdload 0 0 sg13_hv_nmos w=4u l=2u ng=1

.control
set num_threads=1
save vin ibias vbp ibd i(vblk) i(vta) i(vtb) i(vibd)
tran 20n 60u

meas tran ta_full avg i(vta) from=14u to=19u
meas tran tb_full avg i(vtb) from=14u to=19u
meas tran d_full avg i(vibd) from=14u to=19u
meas tran s_full avg i(vblk) from=14u to=19u
meas tran vi_full avg v(ibias) from=14u to=19u
meas tran ta_low avg i(vta) from=34u to=39u
meas tran tb_low avg i(vtb) from=34u to=39u
meas tran d_low avg i(vibd) from=34u to=39u
meas tran s_low avg i(vblk) from=34u to=39u
meas tran vi_low avg v(ibias) from=34u to=39u
meas tran ta_off avg i(vta) from=54u to=59u
meas tran d_off avg i(vibd) from=54u to=59u
meas tran s_off avg i(vblk) from=54u to=59u
meas tran vsupply avg v(vin) from=14u to=19u
meas tran vbp_full avg v(vbp) from=14u to=19u
meas tran vbp_low avg v(vbp) from=34u to=39u

* OTA tail = eight units: 16 / 4 uA nominal; ibd 2.0 / 0.5 uA
let itail_full_ua = ta_full*1e6
let itail_low_ua = ta_low*1e6
let itail_full_vsd15_ua = tb_full*1e6
let itail_low_vsd15_ua = tb_low*1e6
let ibd_full_ua = d_full*1e6
let ibd_low_ua = d_low*1e6
let itail_full_err_pct = (itail_full_ua/16 - 1)*100
let itail_low_err_pct = (itail_low_ua/4 - 1)*100
let itail_full_vsd15_err_pct = (itail_full_vsd15_ua/16 - 1)*100
let itail_low_vsd15_err_pct = (itail_low_vsd15_ua/4 - 1)*100
let ibd_full_err_pct = (ibd_full_ua/2 - 1)*100
let ibd_low_err_pct = (ibd_low_ua/0.5 - 1)*100
let ivin_full_ua = s_full*1e6
let ivin_low_ua = s_low*1e6
let itail_off_ua = ta_off*1e6
let ibd_off_ua = d_off*1e6
let ivin_off_ua = s_off*1e6

* reference as delivered: 1 uA plus the 100 Mohm share
* errors above are against 1 uA, so they include this share
let iref_ua = 1 + (vsupply - vi_full)*1e-2
let vsg_full_v = vsupply - vbp_full
let vsg_low_v = vsupply - vbp_low

print itail_full_ua itail_low_ua itail_full_err_pct itail_low_err_pct
print itail_full_vsd15_ua itail_low_vsd15_ua itail_full_vsd15_err_pct itail_low_vsd15_err_pct
print ibd_full_ua ibd_low_ua ibd_full_err_pct ibd_low_err_pct
print ivin_full_ua ivin_low_ua
print itail_off_ua ibd_off_ua ivin_off_ua
print iref_ua vsg_full_v vsg_low_v

* worst copy error over both ranges and both drain levels
let mirror_error_pct = abs(itail_full_err_pct)
if abs(itail_low_err_pct) > mirror_error_pct
  let mirror_error_pct = abs(itail_low_err_pct)
end
if abs(itail_full_vsd15_err_pct) > mirror_error_pct
  let mirror_error_pct = abs(itail_full_vsd15_err_pct)
end
if abs(itail_low_vsd15_err_pct) > mirror_error_pct
  let mirror_error_pct = abs(itail_low_vsd15_err_pct)
end
if abs(ibd_full_err_pct) > mirror_error_pct
  let mirror_error_pct = abs(ibd_full_err_pct)
end
if abs(ibd_low_err_pct) > mirror_error_pct
  let mirror_error_pct = abs(ibd_low_err_pct)
end
print mirror_error_pct
.endc
.end
