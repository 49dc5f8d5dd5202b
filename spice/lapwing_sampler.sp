.subckt lapwing_sampler VSS GATE INP INN TOPP TOPN
.ends lapwing_sampler
