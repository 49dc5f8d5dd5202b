.subckt lapwing_shifter_up VDDD VDDS VSS IN OUT OUT_B

* INPUT INVERTER
xpi in_b IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u      ; minimum inverter
xni in_b IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u        ; minimum inverter

* CROSS-COUPLED STAGE
xnl1 low IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u       ; overpowers the PMOS at ss
xnl2 high in_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u     ; overpowers the PMOS at ss
xpl1 low high VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; weak, so the NMOS wins
xpl2 high low VDDS VDDS sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; weak, so the NMOS wins

* OUTPUT INVERTERS
xpo OUT low VDDS VDDS sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u      ; drives the first driver stage
xno OUT low VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u        ; drives the first driver stage
xpob OUT_B high VDDS VDDS sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  ; matches OUT
xnob OUT_B high VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    ; matches OUT

.ends lapwing_shifter_up
