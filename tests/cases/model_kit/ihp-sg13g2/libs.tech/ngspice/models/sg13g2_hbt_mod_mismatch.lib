* npn13G2 mismatch
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
.param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2
