* rppd mismatch
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for l
.model res_rppd r3_cmc
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
+smm_w=0.02  ; absolute standard deviation for w [um]
+smm_l=0.03  ; absolute standard deviation for l [um]
.ends rppd
