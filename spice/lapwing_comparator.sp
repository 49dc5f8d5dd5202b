.subckt lapwing_comparator VDDA VSS IBIAS PD TOPP TOPN CLK OUT OUT_B
.ends lapwing_comparator
