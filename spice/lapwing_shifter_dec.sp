.subckt lapwing_shifter_dec VDDA VDDD VSS IN IN_B OUT

* CROSS-COUPLED STAGE
XMN1 NB IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ 6x the keeper at 0.85 V gate drive; 2 um cost 40 to 50 ps on each edge at ss_cold
XMN2 NA IN_B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ pulls NA low when IN_B = 1
XMP1 NB NA VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled keeper; weak so the NMOS wins
XMP2 NA NB VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cross-coupled keeper

* OUTPUT STAGE
* The pull-down takes its gate from IN_B, so the falling edge does not wait for the keeper to lift NB.
* It fights the pull-up until NB has risen, for about 0.2 ns at ss_cold.
XMON OUT IN_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ beats MOP with 0.85 V on its gate against 1.08 V at ss_cold; 1 um gave a 0.19 ns fall
XMOP OUT NB VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u  $ drives ~10 fF; 2 um gained 10 ps on the rise and lost 20 ps on the fall

* DUMMY STAGE
* Mirror of the output stage, so that NA and NB, and IN and IN_B, carry equal loads.
XMDN ND IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMDP ND NA VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u
.ends lapwing_shifter_dec
