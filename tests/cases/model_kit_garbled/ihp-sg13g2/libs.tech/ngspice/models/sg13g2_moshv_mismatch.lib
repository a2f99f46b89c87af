* hv mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.008
.param sg13g2_hv_nmos_factuo_mm  = 0.006
.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.003
