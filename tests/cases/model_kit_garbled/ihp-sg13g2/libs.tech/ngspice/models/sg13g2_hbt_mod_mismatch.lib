* npn13G2 mismatch
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
.ends npn13G2
