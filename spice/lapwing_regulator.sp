.subckt lapwing_regulator VDDD VSS VDDS VREF REG_CLK PD VDDS_HIGH

* DIVIDER
* Ratio 0.6 / 1.19, so the bottom resistor is 1.0169 times the top one. 1 um wide rhigh
* keeps the ratio error near 0.2 %. About 2 uA at 1.19 V.
xrtop VDDS tap VSS rhigh w=1u l=208.3u          ; 295 kohm
xrbot tap foot VSS rhigh w=1u l=211.8u          ; 300 kohm
xnpd foot pd_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u     ; 0.1 % of the bottom leg

* COMPENSATION
* Time constants match with the tap's own 50 fF (input pair and resistor) added to the bottom cap
xctop VDDS tap cap_cmim w=17.47u l=17.47u       ; 0.458 pF
xcbot tap VSS cap_cmim w=16.33u l=16.33u        ; 0.4 pF

* REFERENCE DECOUPLING
* The input pair's gate charge kicks both inputs at every evaluation. VREF gets the same
* capacitance to ground as the tap, so the kick is common mode.
xcref VREF VSS cap_cmim w=23.9u l=23.9u         ; 0.86 pF

* POWER-DOWN INVERTER
xppd pd_b PD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u      ; minimum inverter
xnpdi pd_b PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; minimum inverter

* STRONGARM
xtail tail REG_CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; settles well inside the 2.5 ns evaluation at ss
xin1 side1 tap tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u           ; 8 um2 for offset
xin2 side2 VREF tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u          ; 8 um2 for offset
xnx1 out1 out2 side1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; latch gain
xnx2 out2 out1 side2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; latch gain
xpx1 out1 out2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; latch gain
xpx2 out2 out1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          ; latch gain
xpr1 out1 REG_CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset in 0.5 ns
xpr2 out2 REG_CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  ; reset in 0.5 ns
xps1 side1 REG_CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clears the last decision
xps2 side2 REG_CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; clears the last decision

* SET AND RESET
* out1 falls when the tap is above VREF
xpsi set out1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u       ; minimum, loads both sides alike
xnsi set out1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u         ; minimum, loads both sides alike
xpri reset out2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u     ; minimum, loads both sides alike
xnri reset out2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u       ; minimum, loads both sides alike

* SR LATCH
* NOR3 for the true side, so PD holds it at 0 whatever the StrongARM did last
xpq1 q1 reset VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u   ; three in series
xpq2 q2 PD q1 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u   ; three in series
xpq3 q qb q2 VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u    ; three in series
xnq1 q reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u         ; minimum
xnq2 q PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; minimum
xnq3 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; minimum
xpb1 qb1 set VDDD VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u       ; two in series
xpb2 qb q qb1 VDDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u           ; two in series
xnb1 qb set VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u          ; minimum
xnb2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; minimum

* OUTPUT BUFFER
xpo1 q_b q VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u          ; minimum
xno1 q_b q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u            ; minimum
xpo2 VDDS_HIGH q_b VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  ; flop D pin and wire
xno2 VDDS_HIGH q_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u    ; flop D pin and wire

.ends lapwing_regulator
