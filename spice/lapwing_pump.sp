.subckt lapwing_pump VDDA VSS VDDS PUMP_A PUMP_B
.ends lapwing_pump
