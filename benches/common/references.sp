* References through their source resistance.

vrsts vrst_s 0 1.2
rvrst vrst_s vrst 50
vcms vcm_s 0 0.85
rvcm vcm_s vcm 50
vrefps refp_s 0 0.55
rrefp refp_s refp 50
vrefns refn_s 0 1.15
rrefn refn_s refn 50
