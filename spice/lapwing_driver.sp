.subckt lapwing_driver VDDS VSS IN OUT
.ends lapwing_driver
