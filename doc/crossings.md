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

whole slow_cold_high: v1=1.1957, v2=1.1974, v3=1.1982, v4=1.1992, vout_0ma_v=1.1957, vout_1ma_v=1.1974, vout_20ma_v=1.1982, vout_100ua_v=1.1992, vout_error_pct=0.35492
diff_blk slow_cold_high: vpg_dc=2.4082, isrc_dc=-6.379e-07, isink_dc=-6.3796e-07, isink_40=0.00014964, isink_max=0.00015098, vpg_min=1.9901, vpg_max=2.535, pg_sign_mv=-418.12, pg_rise_mv=126.81, sink_peak_ua=151.62, sink_40ns_ua=150.28, balance_ua=-0.63796, vpg_dc_v=2.4082, pass_error_ua=-0.6379
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/slow_cold_high/spec

bias_blk (slow_cold_high): itail_full_ua = 1.6310150000e+01, itail_low_ua = 4.0846560000e+00, itail_full_err_pct = 1.9384375000e+00, itail_low_err_pct = 2.1164000000e+00, itail_full_vsd15_ua = 1.6441490000e+01, itail_low_vsd15_ua = 4.1176900000e+00, itail_full_vsd15_err_pct = 2.7593125000e+00, itail_low_vsd15_err_pct = 2.9422500000e+00, ibd_full_ua = 2.0637860000e+00, ibd_low_ua = 5.1752790000e-01, ibd_full_err_pct = 3.1893000000e+00, ibd_low_err_pct = 3.5055800000e+00, ivin_full_ua = 4.1141010000e+00, ivin_low_ua = 1.0304760000e+00, itail_off_ua = -3.196777000e-06, ibd_off_ua = 3.3232250000e-05, ivin_off_ua = 1.5329850000e-04, iref_ua = 1.0244727000e+00, vsg_full_v = 1.0042430000e+00, vsg_low_v = 8.7144500000e-01, mirror_error_pct = 3.5055800000e+00

div_blk (slow_cold_high): ratio_minus8 = 0.543473, ratio_minus7 = 0.537611, ratio_minus6 = 0.531749, ratio_minus5 = 0.526376, ratio_minus4 = 0.521003, ratio_minus3 = 0.51563, ratio_minus2 = 0.510256, ratio_minus1 = 0.504883, ratio_plus0 = 0.499999, ratio_plus1 = 0.495115, ratio_plus2 = 0.49023, ratio_plus3 = 0.485346, ratio_plus4 = 0.48095, ratio_plus5 = 0.476066, ratio_plus6 = 0.471671, ratio_plus7 = 0.467275, ratio_err_max_pct = 0.0376, step_min_pct = 0.941621, step_max_pct = 1.06654, idiv_low_ua = 4.57385, idiv_full_ua = 32.0576, ac_mag_1meg = 0.478932, ac_phase_1meg_deg = -0.459347, ac_mag_10meg = 0.478821, ac_phase_10meg_deg = 0.415291, ac_mag_100meg = 0.49474, ac_phase_100meg_deg = 1.02774, ac_flat_db_nominal = 0.386812, ac_phase_deg_nominal = 1.27553, ac_flat_db_max = 1.07087, ac_phase_deg_max = 3.54122, settle_ns = 3844.65

ctrl_blk (slow_cold_high): t_vrs = 1.322552e-05, vrs_end = 5.999994e-01, vref_end = 5.999999e-01, t_pu_on = 1.786641e-06, t_pu_off = 6.600922e-05, t_swg_en = 9.838978e-06, t_swg_off = 3.312589e-05, t_swg_range = 5.883491e-05, t_swg_lead = 5.030664e-05, t_fen_fall = 3.611002e-05, t_fen_rise = 5.000893e-05, vrs_settle_us = 12.2205, vrs_final_mv = 599.999, vrs_offset_mv = -0.0005, pu_release_us = 0.781641, pu_off_ns = 4.22, swg_on_us = 8.82991, swg_on_en_us = 8.83398, swg_off_us = 3.12089, fen_fall_after_swg_ns = 2984.13, fen_rise_ns = 3.93, swg_lead_ns = 297.71, ictrl_full_ua = 0.000792896, ictrl_low_ua = 0.00201144, ictrl_static_ua = 0.00201144

diff_blk (slow_cold_high): isink_40 = 1.496371e-04, pg_sign_mv = -418.122, pg_rise_mv = 126.815, sink_peak_ua = 151.615, sink_40ns_ua = 150.275, balance_ua = -0.637961, vpg_dc_v = 2.40823, pass_error_ua = -0.637896

whole (slow_cold_high): vout_0ma_v = 1.19574, vout_1ma_v = 1.19741, vout_20ma_v = 1.19822, vout_100ua_v = 1.1992, vout_error_pct = 0.354917

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.35492 | % | slow_cold_high | 0.35492 | 0.35492 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.35492 | % | slow_cold_high | 0.35492 | 0.35492 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -418.12 | mV | slow_cold_high | -418.12 | -418.12 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 150.28 | uA | slow_cold_high | 150.28 | 150.28 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94162 | % | slow_cold_high | 0.94162 | 0.94162 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0665 | % | slow_cold_high | 1.0665 | 1.0665 | met on the schematic |

## fast_hot_low (ok)

whole fast_hot_low: v1=1.1988, v2=1.1987, v3=1.1983, v4=1.1987, vout_0ma_v=1.1988, vout_1ma_v=1.1987, vout_20ma_v=1.1983, vout_100ua_v=1.1987, vout_error_pct=0.14117
diff_blk fast_hot_low: vpg_dc=0.76763, isrc_dc=-2.593e-07, isink_dc=-2.5919e-07, isink_40=6.5049e-05, isink_max=6.866e-05, vpg_min=0.53807, vpg_max=0.86416, pg_sign_mv=-229.56, pg_rise_mv=96.53, sink_peak_ua=68.92, sink_40ns_ua=65.308, balance_ua=-0.25919, vpg_dc_v=0.76763, pass_error_ua=-0.2593
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/fast_hot_low/spec

bias_blk (fast_hot_low): itail_full_ua = 1.6056600000e+01, itail_low_ua = 4.0254450000e+00, itail_full_err_pct = 3.5375000000e-01, itail_low_err_pct = 6.3612500000e-01, itail_full_vsd15_ua = 1.6191460000e+01, itail_low_vsd15_ua = 4.0564430000e+00, itail_full_vsd15_err_pct = 1.1966250000e+00, itail_low_vsd15_err_pct = 1.4110750000e+00, ibd_full_ua = 2.0209820000e+00, ibd_low_ua = 5.0653970000e-01, ibd_full_err_pct = 1.0491000000e+00, ibd_low_err_pct = 1.3079400000e+00, ivin_full_ua = 4.0377060000e+00, ivin_low_ua = 1.0110920000e+00, itail_off_ua = 2.7347260000e-05, ibd_off_ua = 5.6720670000e-05, ivin_off_ua = 1.1633700000e-04, iref_ua = 1.0087740860e+00, vsg_full_v = 8.0716310000e-01, vsg_low_v = 6.3932600000e-01, mirror_error_pct = 1.4110750000e+00

div_blk (fast_hot_low): ratio_minus8 = 0.543535, ratio_minus7 = 0.537664, ratio_minus6 = 0.531794, ratio_minus5 = 0.526413, ratio_minus4 = 0.521031, ratio_minus3 = 0.51565, ratio_minus2 = 0.510269, ratio_minus1 = 0.504887, ratio_plus0 = 0.499995, ratio_plus1 = 0.495102, ratio_plus2 = 0.49021, ratio_plus3 = 0.485317, ratio_plus4 = 0.480913, ratio_plus5 = 0.476021, ratio_plus6 = 0.471617, ratio_plus7 = 0.467213, ratio_err_max_pct = 0.037952, step_min_pct = 0.943464, step_max_pct = 1.06847, idiv_low_ua = 5.47445, idiv_full_ua = 38.1476, ac_mag_1meg = 0.477964, ac_phase_1meg_deg = -0.518181, ac_mag_10meg = 0.480052, ac_phase_10meg_deg = 0.836763, ac_mag_100meg = 0.496216, ac_phase_100meg_deg = 0.510757, ac_flat_db_nominal = 0.406738, ac_phase_deg_nominal = 1.34297, ac_flat_db_max = 1.08756, ac_phase_deg_max = 3.60774, settle_ns = 3358.79

ctrl_blk (fast_hot_low): t_vrs = 9.798937e-06, vrs_end = 5.999993e-01, vref_end = 5.999999e-01, t_pu_on = 1.625432e-06, t_pu_off = 6.601159e-05, t_swg_en = 7.206036e-06, t_swg_off = 3.227933e-05, t_swg_range = 5.620306e-05, t_swg_lead = 5.035920e-05, t_fen_fall = 3.448176e-05, t_fen_rise = 5.001163e-05, vrs_settle_us = 8.79394, vrs_final_mv = 599.999, vrs_offset_mv = -0.0006, pu_release_us = 0.620432, pu_off_ns = 6.59, swg_on_us = 6.19806, swg_on_en_us = 6.20104, swg_off_us = 2.27433, fen_fall_after_swg_ns = 2202.43, fen_rise_ns = 6.63, swg_lead_ns = 347.57, ictrl_full_ua = 0.000614027, ictrl_low_ua = 0.00105254, ictrl_static_ua = 0.00105254

diff_blk (fast_hot_low): isink_40 = 6.504853e-05, pg_sign_mv = -229.565, pg_rise_mv = 96.53, sink_peak_ua = 68.9196, sink_40ns_ua = 65.3077, balance_ua = -0.259187, vpg_dc_v = 0.76763, pass_error_ua = -0.259301

whole (fast_hot_low): vout_0ma_v = 1.19878, vout_1ma_v = 1.19866, vout_20ma_v = 1.19831, vout_100ua_v = 1.19873, vout_error_pct = 0.141167

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.14117 | % | fast_hot_low | 0.14117 | 0.14117 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.14117 | % | fast_hot_low | 0.14117 | 0.14117 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -229.56 | mV | fast_hot_low | -229.56 | -229.56 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 65.308 | uA | fast_hot_low | 65.308 | 65.308 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94346 | % | fast_hot_low | 0.94346 | 0.94346 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0685 | % | fast_hot_low | 1.0685 | 1.0685 | met on the schematic |

## fast_wcs (ok)

whole fast_wcs: v1=1.2013, v2=1.1957, v3=1.1977, v4=1.1968, vout_0ma_v=1.2013, vout_1ma_v=1.1957, vout_20ma_v=1.1977, vout_100ua_v=1.1968, vout_error_pct=0.36175
diff_blk fast_wcs: vpg_dc=2.6069, isrc_dc=-5.0142e-08, isink_dc=-5.0068e-08, isink_40=0.00013257, isink_max=0.00013498, vpg_min=2.2265, vpg_max=2.7306, pg_sign_mv=-380.46, pg_rise_mv=123.64, sink_peak_ua=135.03, sink_40ns_ua=132.62, balance_ua=-0.050068, vpg_dc_v=2.6069, pass_error_ua=-0.050142
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/fast_wcs/spec

bias_blk (fast_wcs): itail_full_ua = 1.6358470000e+01, itail_low_ua = 4.1035490000e+00, itail_full_err_pct = 2.2404375000e+00, itail_low_err_pct = 2.5887250000e+00, itail_full_vsd15_ua = 1.6496410000e+01, itail_low_vsd15_ua = 4.1351410000e+00, itail_full_vsd15_err_pct = 3.1025625000e+00, itail_low_vsd15_err_pct = 3.3785250000e+00, ibd_full_ua = 2.0712430000e+00, ibd_low_ua = 5.1985180000e-01, ibd_full_err_pct = 3.5621500000e+00, ibd_low_err_pct = 3.9703600000e+00, ivin_full_ua = 4.1260280000e+00, ivin_low_ua = 1.0342380000e+00, itail_off_ua = 2.5547210000e-05, ibd_off_ua = 6.4173530000e-05, ivin_off_ua = 1.9684580000e-04, iref_ua = 1.0262100230e+00, vsg_full_v = 8.1011800000e-01, vsg_low_v = 6.4111700000e-01, mirror_error_pct = 3.9703600000e+00

div_blk (fast_wcs): ratio_minus8 = 0.543349, ratio_minus7 = 0.537503, ratio_minus6 = 0.531658, ratio_minus5 = 0.526301, ratio_minus4 = 0.520945, ratio_minus3 = 0.515588, ratio_minus2 = 0.510232, ratio_minus1 = 0.504876, ratio_plus0 = 0.500008, ratio_plus1 = 0.495141, ratio_plus2 = 0.490273, ratio_plus3 = 0.485406, ratio_plus4 = 0.481027, ratio_plus5 = 0.47616, ratio_plus6 = 0.471782, ratio_plus7 = 0.467403, ratio_err_max_pct = 0.053616, step_min_pct = 0.937714, step_max_pct = 1.06245, idiv_low_ua = 4.48119, idiv_full_ua = 31.382, ac_mag_1meg = 0.479128, ac_phase_1meg_deg = -0.424721, ac_mag_10meg = 0.479429, ac_phase_10meg_deg = 0.509222, ac_mag_100meg = 0.496315, ac_phase_100meg_deg = 0.908744, ac_flat_db_nominal = 0.381653, ac_phase_deg_nominal = 1.25859, ac_flat_db_max = 1.06424, ac_phase_deg_max = 3.52047, settle_ns = 4004.88

ctrl_blk (fast_wcs): t_vrs = 1.347824e-05, vrs_end = 5.999992e-01, vref_end = 5.999999e-01, t_pu_on = 1.809627e-06, t_pu_off = 6.600922e-05, t_swg_en = 1.075572e-05, t_swg_off = 3.366998e-05, t_swg_range = 5.975165e-05, t_swg_lead = 5.031765e-05, t_fen_fall = 3.593426e-05, t_fen_rise = 5.000905e-05, vrs_settle_us = 12.4732, vrs_final_mv = 599.999, vrs_offset_mv = -0.0007, pu_release_us = 0.804627, pu_off_ns = 4.22, swg_on_us = 9.74665, swg_on_en_us = 9.75072, swg_off_us = 3.66498, fen_fall_after_swg_ns = 2264.28, fen_rise_ns = 4.05, swg_lead_ns = 308.6, ictrl_full_ua = 0.001297, ictrl_low_ua = 0.0271015, ictrl_static_ua = 0.0271015

diff_blk (fast_wcs): isink_40 = 1.325729e-04, pg_sign_mv = -380.458, pg_rise_mv = 123.638, sink_peak_ua = 135.033, sink_40ns_ua = 132.623, balance_ua = -0.0500676, vpg_dc_v = 2.60692, pass_error_ua = -0.0501423

whole (fast_wcs): vout_0ma_v = 1.20127, vout_1ma_v = 1.19566, vout_20ma_v = 1.19771, vout_100ua_v = 1.19681, vout_error_pct = 0.36175

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.36175 | % | fast_wcs | 0.36175 | 0.36175 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.36175 | % | fast_wcs | 0.36175 | 0.36175 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -380.46 | mV | fast_wcs | -380.46 | -380.46 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 132.62 | uA | fast_wcs | 132.62 | 132.62 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.93771 | % | fast_wcs | 0.93771 | 0.93771 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0624 | % | fast_wcs | 1.0624 | 1.0624 | met on the schematic |

## slow_bcs (ok)

whole slow_bcs: v1=1.2002, v2=1.2006, v3=1.2006, v4=1.2006, vout_0ma_v=1.2002, vout_1ma_v=1.2006, vout_20ma_v=1.2006, vout_100ua_v=1.2006, vout_error_pct=0.049417
diff_blk slow_bcs: vpg_dc=0.57714, isrc_dc=-8.5338e-07, isink_dc=-8.534e-07, isink_40=5.7138e-05, isink_max=6.0961e-05, vpg_min=0.36952, vpg_max=0.66894, pg_sign_mv=-207.62, pg_rise_mv=91.801, sink_peak_ua=61.814, sink_40ns_ua=57.991, balance_ua=-0.8534, vpg_dc_v=0.57714, pass_error_ua=-0.85338
Not a sign-off. Schematic of boblet_div, boblet_ctrl, boblet_pass; runs in build/crossings/slow_bcs/spec

bias_blk (slow_bcs): itail_full_ua = 1.6017240000e+01, itail_low_ua = 4.0103400000e+00, itail_full_err_pct = 1.0775000000e-01, itail_low_err_pct = 2.5850000000e-01, itail_full_vsd15_ua = 1.6146060000e+01, itail_low_vsd15_ua = 4.0428030000e+00, itail_full_vsd15_err_pct = 9.1287500000e-01, itail_low_vsd15_err_pct = 1.0700750000e+00, ibd_full_ua = 2.0132150000e+00, ibd_low_ua = 5.0422280000e-01, ibd_full_err_pct = 6.6075000000e-01, ibd_low_err_pct = 8.4456000000e-01, ivin_full_ua = 4.0266290000e+00, ivin_low_ua = 1.0078050000e+00, itail_off_ua = -1.396778000e-06, ibd_off_ua = 3.3587720000e-05, ivin_off_ua = 8.4615610000e-05, iref_ua = 1.0070221400e+00, vsg_full_v = 1.0019541000e+00, vsg_low_v = 8.7013070000e-01, mirror_error_pct = 1.0700750000e+00

div_blk (slow_bcs): ratio_minus8 = 0.543687, ratio_minus7 = 0.537796, ratio_minus6 = 0.531906, ratio_minus5 = 0.526504, ratio_minus4 = 0.521102, ratio_minus3 = 0.5157, ratio_minus2 = 0.510299, ratio_minus1 = 0.504897, ratio_plus0 = 0.499984, ratio_plus1 = 0.49507, ratio_plus2 = 0.490157, ratio_plus3 = 0.485244, ratio_plus4 = 0.480819, ratio_plus5 = 0.475906, ratio_plus6 = 0.471481, ratio_plus7 = 0.467057, ratio_err_max_pct = 0.05974, step_min_pct = 0.948291, step_max_pct = 1.07353, idiv_low_ua = 5.58726, idiv_full_ua = 39.0237, ac_mag_1meg = 0.477401, ac_phase_1meg_deg = -0.590234, ac_mag_10meg = 0.478563, ac_phase_10meg_deg = 0.761738, ac_mag_100meg = 0.495777, ac_phase_100meg_deg = 0.611128, ac_flat_db_nominal = 0.42097, ac_phase_deg_nominal = 1.38975, ac_flat_db_max = 1.09855, ac_phase_deg_max = 3.64287, settle_ns = 3168.73

ctrl_blk (slow_bcs): t_vrs = 9.642825e-06, vrs_end = 5.999995e-01, vref_end = 5.999999e-01, t_pu_on = 1.659044e-06, t_pu_off = 6.601190e-05, t_swg_en = 6.511837e-06, t_swg_off = 3.188457e-05, t_swg_range = 5.550906e-05, t_swg_lead = 5.037215e-05, t_fen_fall = 3.507473e-05, t_fen_rise = 5.001194e-05, vrs_settle_us = 8.63783, vrs_final_mv = 600, vrs_offset_mv = -0.0004, pu_release_us = 0.654044, pu_off_ns = 6.9, swg_on_us = 5.50406, swg_on_en_us = 5.50684, swg_off_us = 1.87957, fen_fall_after_swg_ns = 3190.16, fen_rise_ns = 6.94, swg_lead_ns = 360.21, ictrl_full_ua = 0.000398856, ictrl_low_ua = 0.000693996, ictrl_static_ua = 0.000693996

diff_blk (slow_bcs): isink_40 = 5.713799e-05, pg_sign_mv = -207.618, pg_rise_mv = 91.8009, sink_peak_ua = 61.8143, sink_40ns_ua = 57.9914, balance_ua = -0.853403, vpg_dc_v = 0.577136, pass_error_ua = -0.85338

whole (slow_bcs): vout_0ma_v = 1.20018, vout_1ma_v = 1.20059, vout_20ma_v = 1.20055, vout_100ua_v = 1.20058, vout_error_pct = 0.0494167

Rows of these benches at this corner:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit, transient from enable through load steps: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.049417 | % | slow_bcs | 0.049417 | 0.049417 | met on the schematic |
| whole circuit at every corner: worst settled \|Vout - 1.200 V\|, nominal code | at most 2 | 0.049417 | % | slow_bcs | 0.049417 | 0.049417 | met on the schematic |
| change of pg as vsns falls 150 mV in 40 ns, pg held through 10 kohm at its 20 mA level | at most -10 | -207.62 | mV | slow_bcs | -207.62 | -207.62 | met on the schematic |
| rise of the current sunk from pg 40 ns after vsns starts to fall 150 mV in 40 ns | at least 50 | 57.991 | uA | slow_bcs | 57.991 | 57.991 | met on the schematic |
| least change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at least 0.9 | 0.94829 | % | slow_bcs | 0.94829 | 0.94829 | met on the schematic |
| largest change of Vout's target between neighbouring codes, in percent of 1.200 V, over all 16 codes | at most 1.1 | 1.0735 | % | slow_bcs | 1.0735 | 1.0735 | met on the schematic |
