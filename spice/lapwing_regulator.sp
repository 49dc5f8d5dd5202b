.subckt lapwing_regulator VDDD VSS VDDS VREF REG_CLK PD VDDS_HIGH
.ends lapwing_regulator
