.subckt lapwing_shifter_dec VDDA VDDD VSS IN IN_B OUT
.ends lapwing_shifter_dec
