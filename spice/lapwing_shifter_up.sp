.subckt lapwing_shifter_up VDDD VDDS VSS IN OUT OUT_B
.ends lapwing_shifter_up
