* boblet_ldo: regulator top
.subckt boblet_ldo vin vss vout vsns vref ibias en range trim3 trim2 trim1 trim0
Xctrl vin vss en range vref vrs bon pu fen swg boblet_ctrl
Xbias vin vss ibias bon fen vbp ibd boblet_bias
Xota vin vss fb vrs pg vbp srv high boblet_ota
Xdiff vin vss vsns pg ibd fen srv pu high boblet_diff
Xpass vin vss vout pg swg pu boblet_pass
Xdiv vin vss vsns fb trim3 trim2 trim1 trim0 fen boblet_div
.ends boblet_ldo
