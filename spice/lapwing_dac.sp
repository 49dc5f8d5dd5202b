.subckt lapwing_dac VDDA VSS TOPP TOPN DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0
.ends lapwing_dac
