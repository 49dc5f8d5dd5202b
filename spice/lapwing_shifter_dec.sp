.subckt lapwing_shifter_dec VDDA VDDD VSS IN IN_B OUT
XMN1 NB IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ pulls NB low when IN = 1; 4x the PMOS to win at 0.85 V gate drive
XMN2 NA IN_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ pulls NA low when IN_B = 1
XMP1 NB NA VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled keeper; weak so the NMOS wins
XMP2 NA NB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled keeper
XMON OUT NB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ output inverter drives ~10 fF
XMOP OUT NB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ output inverter pull-up
XMDN ND NA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ dummy inverter: equal load on NA and NB
XMDP ND NA VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ dummy inverter pull-up
.ends lapwing_shifter_dec
