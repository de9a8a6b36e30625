# BOBLET crossing runs

These runs take each block's bench once at the crossings of process, supply, temperature and
passives that lie beyond the three sign-off corners, with the drawn blocks from their extracted
layout and the rest from the schematic (each corner's first line says which). They are made by
`make crossings` and are not part of CI.

| corner | devices | vin | temperature | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 1.8 V | 85 C | bcs |
| fast_wcs | ff | 3.6 V | 85 C | wcs |
| slow_bcs | ss | 1.8 V | -40 C | bcs |

Benches: bias_blk, div_blk, ctrl_blk, diff_blk, whole. 0 of 4 corners had a failed run.

## slow_cold_high (ok)

whole slow_cold_high: v1=1.1928, v2=1.1969, v3=1.1977, v4=1.1989, vout_0ma_v=1.1928, vout_1ma_v=1.1969, vout_20ma_v=1.1977, vout_100ua_v=1.1989, vout_error_pct=0.5995
diff_blk slow_cold_high: vpg_dc=2.4082, isrc_dc=-7.5806e-07, isink_dc=-7.5811e-07, isink_40=0.00014373, isink_max=0.00014503, vpg_min=2.0002, vpg_max=2.5345, pg_sign_mv=-408, pg_rise_mv=126.25, sink_peak_ua=145.79, sink_40ns_ua=144.49, balance_ua=-0.75811, vpg_dc_v=2.4082, pass_error_ua=-0.75806
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/slow_cold_high/spec

bias_blk (slow_cold_high): itail_full_ua = 1.6310150000e+01, itail_low_ua = 4.0846560000e+00, itail_full_err_pct = 1.9384375000e+00, itail_low_err_pct = 2.1164000000e+00, itail_full_vsd15_ua = 1.6441490000e+01, itail_low_vsd15_ua = 4.1176900000e+00, itail_full_vsd15_err_pct = 2.7593125000e+00, itail_low_vsd15_err_pct = 2.9422500000e+00, ibd_full_ua = 2.0637860000e+00, ibd_low_ua = 5.1752790000e-01, ibd_full_err_pct = 3.1893000000e+00, ibd_low_err_pct = 3.5055800000e+00, ivin_full_ua = 4.1141010000e+00, ivin_low_ua = 1.0304760000e+00, itail_off_ua = -3.196777000e-06, ibd_off_ua = 3.3232250000e-05, ivin_off_ua = 1.5329850000e-04, iref_ua = 1.0244727000e+00, vsg_full_v = 1.0042430000e+00, vsg_low_v = 8.7144500000e-01, mirror_error_pct = 3.5055800000e+00

div_blk (slow_cold_high): ratio_minus8 = 0.543473, ratio_minus7 = 0.537611, ratio_minus6 = 0.531749, ratio_minus5 = 0.526376, ratio_minus4 = 0.521003, ratio_minus3 = 0.51563, ratio_minus2 = 0.510256, ratio_minus1 = 0.504883, ratio_plus0 = 0.499999, ratio_plus1 = 0.495115, ratio_plus2 = 0.49023, ratio_plus3 = 0.485346, ratio_plus4 = 0.48095, ratio_plus5 = 0.476066, ratio_plus6 = 0.471671, ratio_plus7 = 0.467275, ratio_err_max_pct = 0.0376, step_min_pct = 0.941621, step_max_pct = 1.06654, idiv_low_ua = 4.57385, idiv_full_ua = 32.0576, ac_mag_1meg = 0.478932, ac_phase_1meg_deg = -0.459347, ac_mag_10meg = 0.478821, ac_phase_10meg_deg = 0.415291, ac_mag_100meg = 0.49474, ac_phase_100meg_deg = 1.02774, ac_flat_db_nominal = 0.386812, ac_phase_deg_nominal = 1.27553, ac_flat_db_max = 1.07087, ac_phase_deg_max = 3.54122, settle_ns = 3844.65

ctrl_blk (slow_cold_high): t_vrs = 1.109856e-05, vrs_end = 5.999995e-01, vref_end = 5.999999e-01, t_pu_on = 1.786638e-06, t_pu_off = 6.600922e-05, t_swg_en = 9.838982e-06, t_swg_off = 3.312589e-05, t_swg_range = 5.883491e-05, t_swg_lead = 5.030664e-05, t_fen_fall = 3.611002e-05, t_fen_rise = 5.000893e-05, vrs_settle_us = 10.0936, vrs_final_mv = 600, vrs_offset_mv = -0.0004, pu_release_us = 0.781638, pu_off_ns = 4.22, swg_on_us = 8.82991, swg_on_en_us = 8.83398, swg_off_us = 3.12089, fen_fall_after_swg_ns = 2984.13, fen_rise_ns = 3.93, swg_lead_ns = 297.71, ictrl_full_ua = 0.000792954, ictrl_low_ua = 0.00201144, ictrl_static_ua = 0.00201144

diff_blk (slow_cold_high): isink_40 = 1.437269e-04, pg_sign_mv = -407.998, pg_rise_mv = 126.251, sink_peak_ua = 145.79, sink_40ns_ua = 144.485, balance_ua = -0.758115, vpg_dc_v = 2.40823, pass_error_ua = -0.758063

whole (slow_cold_high): vout_0ma_v = 1.19281, vout_1ma_v = 1.19687, vout_20ma_v = 1.19772, vout_100ua_v = 1.19889, vout_error_pct = 0.5995

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.5995 | % | slow_cold_high | 0.5995 | 0.5995 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.5995 | % | slow_cold_high | 0.5995 | 0.5995 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -408 | mV | slow_cold_high | -408 | -408 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 144.49 | uA | slow_cold_high | 144.49 | 144.49 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94162 | % | slow_cold_high | 0.94162 | 0.94162 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0665 | % | slow_cold_high | 1.0665 | 1.0665 | met on the schematic |

## fast_hot_low (ok)

whole fast_hot_low: v1=1.1986, v2=1.1984, v3=1.198, v4=1.1985, vout_0ma_v=1.1986, vout_1ma_v=1.1984, vout_20ma_v=1.198, vout_100ua_v=1.1985, vout_error_pct=0.16967
diff_blk fast_hot_low: vpg_dc=0.76763, isrc_dc=-3.9171e-07, isink_dc=-3.916e-07, isink_40=6.3004e-05, isink_max=6.6139e-05, vpg_min=0.54249, vpg_max=0.86405, pg_sign_mv=-225.14, pg_rise_mv=96.417, sink_peak_ua=66.531, sink_40ns_ua=63.396, balance_ua=-0.3916, vpg_dc_v=0.76763, pass_error_ua=-0.39171
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/fast_hot_low/spec

bias_blk (fast_hot_low): itail_full_ua = 1.6056600000e+01, itail_low_ua = 4.0254450000e+00, itail_full_err_pct = 3.5375000000e-01, itail_low_err_pct = 6.3612500000e-01, itail_full_vsd15_ua = 1.6191460000e+01, itail_low_vsd15_ua = 4.0564430000e+00, itail_full_vsd15_err_pct = 1.1966250000e+00, itail_low_vsd15_err_pct = 1.4110750000e+00, ibd_full_ua = 2.0209820000e+00, ibd_low_ua = 5.0653970000e-01, ibd_full_err_pct = 1.0491000000e+00, ibd_low_err_pct = 1.3079400000e+00, ivin_full_ua = 4.0377060000e+00, ivin_low_ua = 1.0110920000e+00, itail_off_ua = 2.7347260000e-05, ibd_off_ua = 5.6720670000e-05, ivin_off_ua = 1.1633700000e-04, iref_ua = 1.0087740860e+00, vsg_full_v = 8.0716310000e-01, vsg_low_v = 6.3932600000e-01, mirror_error_pct = 1.4110750000e+00

div_blk (fast_hot_low): ratio_minus8 = 0.543535, ratio_minus7 = 0.537664, ratio_minus6 = 0.531794, ratio_minus5 = 0.526413, ratio_minus4 = 0.521031, ratio_minus3 = 0.51565, ratio_minus2 = 0.510269, ratio_minus1 = 0.504887, ratio_plus0 = 0.499995, ratio_plus1 = 0.495102, ratio_plus2 = 0.49021, ratio_plus3 = 0.485317, ratio_plus4 = 0.480913, ratio_plus5 = 0.476021, ratio_plus6 = 0.471617, ratio_plus7 = 0.467213, ratio_err_max_pct = 0.037952, step_min_pct = 0.943464, step_max_pct = 1.06847, idiv_low_ua = 5.47445, idiv_full_ua = 38.1476, ac_mag_1meg = 0.477964, ac_phase_1meg_deg = -0.518181, ac_mag_10meg = 0.480052, ac_phase_10meg_deg = 0.836763, ac_mag_100meg = 0.496216, ac_phase_100meg_deg = 0.510757, ac_flat_db_nominal = 0.406738, ac_phase_deg_nominal = 1.34297, ac_flat_db_max = 1.08756, ac_phase_deg_max = 3.60774, settle_ns = 3358.79

ctrl_blk (fast_hot_low): t_vrs = 8.340819e-06, vrs_end = 5.999994e-01, vref_end = 5.999999e-01, t_pu_on = 1.625432e-06, t_pu_off = 6.601159e-05, t_swg_en = 7.206035e-06, t_swg_off = 3.227933e-05, t_swg_range = 5.620305e-05, t_swg_lead = 5.035920e-05, t_fen_fall = 3.448176e-05, t_fen_rise = 5.001162e-05, vrs_settle_us = 7.33582, vrs_final_mv = 599.999, vrs_offset_mv = -0.0005, pu_release_us = 0.620432, pu_off_ns = 6.59, swg_on_us = 6.19805, swg_on_en_us = 6.20104, swg_off_us = 2.27433, fen_fall_after_swg_ns = 2202.43, fen_rise_ns = 6.62, swg_lead_ns = 347.58, ictrl_full_ua = 0.000614033, ictrl_low_ua = 0.00105252, ictrl_static_ua = 0.00105252

diff_blk (fast_hot_low): isink_40 = 6.300400e-05, pg_sign_mv = -225.142, pg_rise_mv = 96.4173, sink_peak_ua = 66.5307, sink_40ns_ua = 63.3956, balance_ua = -0.391603, vpg_dc_v = 0.767633, pass_error_ua = -0.39171

whole (fast_hot_low): vout_0ma_v = 1.19863, vout_1ma_v = 1.19843, vout_20ma_v = 1.19796, vout_100ua_v = 1.19853, vout_error_pct = 0.169667

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.16967 | % | fast_hot_low | 0.16967 | 0.16967 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.16967 | % | fast_hot_low | 0.16967 | 0.16967 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -225.14 | mV | fast_hot_low | -225.14 | -225.14 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 63.396 | uA | fast_hot_low | 63.396 | 63.396 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94346 | % | fast_hot_low | 0.94346 | 0.94346 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0685 | % | fast_hot_low | 1.0685 | 1.0685 | met on the schematic |

## fast_wcs (ok)

whole fast_wcs: v1=1.1996, v2=1.1956, v3=1.1976, v4=1.1965, vout_0ma_v=1.1996, vout_1ma_v=1.1956, vout_20ma_v=1.1976, vout_100ua_v=1.1965, vout_error_pct=0.36642
diff_blk fast_wcs: vpg_dc=2.6069, isrc_dc=-1.3269e-07, isink_dc=-1.3261e-07, isink_40=0.00012738, isink_max=0.00012971, vpg_min=2.2356, vpg_max=2.7304, pg_sign_mv=-371.32, pg_rise_mv=123.5, sink_peak_ua=129.84, sink_40ns_ua=127.51, balance_ua=-0.13261, vpg_dc_v=2.6069, pass_error_ua=-0.13269
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/fast_wcs/spec

bias_blk (fast_wcs): itail_full_ua = 1.6358470000e+01, itail_low_ua = 4.1035490000e+00, itail_full_err_pct = 2.2404375000e+00, itail_low_err_pct = 2.5887250000e+00, itail_full_vsd15_ua = 1.6496410000e+01, itail_low_vsd15_ua = 4.1351410000e+00, itail_full_vsd15_err_pct = 3.1025625000e+00, itail_low_vsd15_err_pct = 3.3785250000e+00, ibd_full_ua = 2.0712430000e+00, ibd_low_ua = 5.1985180000e-01, ibd_full_err_pct = 3.5621500000e+00, ibd_low_err_pct = 3.9703600000e+00, ivin_full_ua = 4.1260280000e+00, ivin_low_ua = 1.0342380000e+00, itail_off_ua = 2.5547210000e-05, ibd_off_ua = 6.4173530000e-05, ivin_off_ua = 1.9684580000e-04, iref_ua = 1.0262100230e+00, vsg_full_v = 8.1011800000e-01, vsg_low_v = 6.4111700000e-01, mirror_error_pct = 3.9703600000e+00

div_blk (fast_wcs): ratio_minus8 = 0.543349, ratio_minus7 = 0.537503, ratio_minus6 = 0.531658, ratio_minus5 = 0.526301, ratio_minus4 = 0.520945, ratio_minus3 = 0.515588, ratio_minus2 = 0.510232, ratio_minus1 = 0.504876, ratio_plus0 = 0.500008, ratio_plus1 = 0.495141, ratio_plus2 = 0.490273, ratio_plus3 = 0.485406, ratio_plus4 = 0.481027, ratio_plus5 = 0.47616, ratio_plus6 = 0.471782, ratio_plus7 = 0.467403, ratio_err_max_pct = 0.053616, step_min_pct = 0.937714, step_max_pct = 1.06245, idiv_low_ua = 4.48119, idiv_full_ua = 31.382, ac_mag_1meg = 0.479128, ac_phase_1meg_deg = -0.424721, ac_mag_10meg = 0.479429, ac_phase_10meg_deg = 0.509222, ac_mag_100meg = 0.496315, ac_phase_100meg_deg = 0.908744, ac_flat_db_nominal = 0.381653, ac_phase_deg_nominal = 1.25859, ac_flat_db_max = 1.06424, ac_phase_deg_max = 3.52047, settle_ns = 4004.88

ctrl_blk (fast_wcs): t_vrs = 1.130555e-05, vrs_end = 5.999993e-01, vref_end = 5.999999e-01, t_pu_on = 1.809627e-06, t_pu_off = 6.600922e-05, t_swg_en = 1.075572e-05, t_swg_off = 3.366998e-05, t_swg_range = 5.975165e-05, t_swg_lead = 5.031765e-05, t_fen_fall = 3.593425e-05, t_fen_rise = 5.000905e-05, vrs_settle_us = 10.3006, vrs_final_mv = 599.999, vrs_offset_mv = -0.0006, pu_release_us = 0.804627, pu_off_ns = 4.22, swg_on_us = 9.74665, swg_on_en_us = 9.75072, swg_off_us = 3.66498, fen_fall_after_swg_ns = 2264.27, fen_rise_ns = 4.05, swg_lead_ns = 308.6, ictrl_full_ua = 0.00129707, ictrl_low_ua = 0.0271018, ictrl_static_ua = 0.0271018

diff_blk (fast_wcs): isink_40 = 1.273786e-04, pg_sign_mv = -371.323, pg_rise_mv = 123.502, sink_peak_ua = 129.842, sink_40ns_ua = 127.511, balance_ua = -0.132608, vpg_dc_v = 2.60692, pass_error_ua = -0.132692

whole (fast_wcs): vout_0ma_v = 1.19957, vout_1ma_v = 1.1956, vout_20ma_v = 1.19762, vout_100ua_v = 1.19648, vout_error_pct = 0.366417

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.36642 | % | fast_wcs | 0.36642 | 0.36642 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.36642 | % | fast_wcs | 0.36642 | 0.36642 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -371.32 | mV | fast_wcs | -371.32 | -371.32 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 127.51 | uA | fast_wcs | 127.51 | 127.51 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.93771 | % | fast_wcs | 0.93771 | 0.93771 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0624 | % | fast_wcs | 1.0624 | 1.0624 | met on the schematic |

## slow_bcs (ok)

whole slow_bcs: v1=1.1995, v2=1.2002, v3=1.2, v4=1.2002, vout_0ma_v=1.1995, vout_1ma_v=1.2002, vout_20ma_v=1.2, vout_100ua_v=1.2002, vout_error_pct=0.03825
diff_blk slow_bcs: vpg_dc=0.57714, isrc_dc=-1.0274e-06, isink_dc=-1.0274e-06, isink_40=5.5694e-05, isink_max=5.8537e-05, vpg_min=0.37353, vpg_max=0.66883, pg_sign_mv=-203.61, pg_rise_mv=91.69, sink_peak_ua=59.564, sink_40ns_ua=56.722, balance_ua=-1.0274, vpg_dc_v=0.57714, pass_error_ua=-1.0274
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/slow_bcs/spec

bias_blk (slow_bcs): itail_full_ua = 1.6017240000e+01, itail_low_ua = 4.0103400000e+00, itail_full_err_pct = 1.0775000000e-01, itail_low_err_pct = 2.5850000000e-01, itail_full_vsd15_ua = 1.6146060000e+01, itail_low_vsd15_ua = 4.0428030000e+00, itail_full_vsd15_err_pct = 9.1287500000e-01, itail_low_vsd15_err_pct = 1.0700750000e+00, ibd_full_ua = 2.0132150000e+00, ibd_low_ua = 5.0422280000e-01, ibd_full_err_pct = 6.6075000000e-01, ibd_low_err_pct = 8.4456000000e-01, ivin_full_ua = 4.0266290000e+00, ivin_low_ua = 1.0078050000e+00, itail_off_ua = -1.396778000e-06, ibd_off_ua = 3.3587720000e-05, ivin_off_ua = 8.4615610000e-05, iref_ua = 1.0070221400e+00, vsg_full_v = 1.0019541000e+00, vsg_low_v = 8.7013070000e-01, mirror_error_pct = 1.0700750000e+00

div_blk (slow_bcs): ratio_minus8 = 0.543687, ratio_minus7 = 0.537796, ratio_minus6 = 0.531906, ratio_minus5 = 0.526504, ratio_minus4 = 0.521102, ratio_minus3 = 0.5157, ratio_minus2 = 0.510299, ratio_minus1 = 0.504897, ratio_plus0 = 0.499984, ratio_plus1 = 0.49507, ratio_plus2 = 0.490157, ratio_plus3 = 0.485244, ratio_plus4 = 0.480819, ratio_plus5 = 0.475906, ratio_plus6 = 0.471481, ratio_plus7 = 0.467057, ratio_err_max_pct = 0.05974, step_min_pct = 0.948291, step_max_pct = 1.07353, idiv_low_ua = 5.58726, idiv_full_ua = 39.0237, ac_mag_1meg = 0.477401, ac_phase_1meg_deg = -0.590234, ac_mag_10meg = 0.478563, ac_phase_10meg_deg = 0.761738, ac_mag_100meg = 0.495777, ac_phase_100meg_deg = 0.611128, ac_flat_db_nominal = 0.42097, ac_phase_deg_nominal = 1.38975, ac_flat_db_max = 1.09855, ac_phase_deg_max = 3.64287, settle_ns = 3168.73

ctrl_blk (slow_bcs): t_vrs = 8.214125e-06, vrs_end = 5.999996e-01, vref_end = 5.999999e-01, t_pu_on = 1.659046e-06, t_pu_off = 6.601190e-05, t_swg_en = 6.511836e-06, t_swg_off = 3.188457e-05, t_swg_range = 5.550906e-05, t_swg_lead = 5.037216e-05, t_fen_fall = 3.507473e-05, t_fen_rise = 5.001194e-05, vrs_settle_us = 7.20912, vrs_final_mv = 600, vrs_offset_mv = -0.0003, pu_release_us = 0.654046, pu_off_ns = 6.9, swg_on_us = 5.50406, swg_on_en_us = 5.50684, swg_off_us = 1.87957, fen_fall_after_swg_ns = 3190.16, fen_rise_ns = 6.94, swg_lead_ns = 360.22, ictrl_full_ua = 0.000398861, ictrl_low_ua = 0.000693971, ictrl_static_ua = 0.000693971

diff_blk (slow_bcs): isink_40 = 5.569431e-05, pg_sign_mv = -203.613, pg_rise_mv = 91.6902, sink_peak_ua = 59.564, sink_40ns_ua = 56.7217, balance_ua = -1.02737, vpg_dc_v = 0.577139, pass_error_ua = -1.02737

whole (slow_bcs): vout_0ma_v = 1.19954, vout_1ma_v = 1.20019, vout_20ma_v = 1.20001, vout_100ua_v = 1.20019, vout_error_pct = 0.03825

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.03825 | % | slow_bcs | 0.03825 | 0.03825 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.03825 | % | slow_bcs | 0.03825 | 0.03825 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -203.61 | mV | slow_bcs | -203.61 | -203.61 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 56.722 | uA | slow_bcs | 56.722 | 56.722 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94829 | % | slow_bcs | 0.94829 | 0.94829 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0735 | % | slow_bcs | 1.0735 | 1.0735 | met on the schematic |
