.subckt lapwing_regulator VDDD VSS VDDS VREF REG_CLK PD VDDS_HIGH

* DIVIDER
* The divider ratio is 0.25 % above 0.6 / 1.19, which centres the measured trip points on
* 1.19 V. 1 um wide rhigh keeps the ratio error near 0.2 %. About 2 uA at 1.19 V.
xpsw top PD VDDS VDDS sg13_lv_pmos w=32u l=0.13u ng=8 as=5.57p ad=4.64p ps=38.4u pd=32u      ; 70 ohm
xrtop top tap VSS rhigh w=1u l=207.17u         ; 293 kohm
xrbot tap VSS VSS rhigh w=1u l=211.8u          ; 300 kohm

* The switch also feeds the top capacitor, so its resistance lets the input pair's kick move
* the tap more than VREF while the latch decides. With 8 um the trip point rose by 10 mV.

* COMPENSATION
* Time constants match with the tap's own 45 fF (input pair and resistor ends) added to the bottom cap
xctop top tap cap_cmim w=17.47u l=17.47u       ; 0.458 pF
xcbot tap VSS cap_cmim w=16.41u l=16.41u       ; 0.407 pF

* POWER-DOWN
* PD opens the divider at the top and grounds the top node, so both capacitors discharge in
* their ratio and the tap ends at VSS. On release the capacitors put the tap at its share of
* VDDS at once, whatever VDDS was. A divider opened at its foot leaves the tap at VDDS,
* and the first comparisons after release then report VDDS high.
xntop top PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u          ; minimum

* PD at the logic rail turns the switch off only while VDDS - VDDD stays below its threshold.
* At ff and 85 C with VDDS at 1.26 V it leaks 5 uA from VDDS with VDDD at 1.08 V, 0.4 uA at
* 1.2 V and 30 nA at 1.32 V. That only runs the hold capacitor down towards VDDD in power-down.

* REFERENCE INPUT
* The input pair's gate charge kicks both inputs at every evaluation, and the tap recovers
* only through the divider's 148 kohm. The reference input gets the same resistance (with the
* chip's 10 kohm) and capacitance, so the kick and its slow decay after a pause in REG_CLK or
* a power-down are common mode. Decoupled directly on VREF, the first comparison after a
* 30 ns power-down reported VDDS high 20 mV below the trip point.
xrref VREF vref_in VSS rhigh w=1u l=97.5u       ; 138 kohm
xcref vref_in VSS cap_cmim w=24.24u l=24.24u    ; 0.885 pF, the tap's total

* STRONGARM
xtail tail REG_CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u      ; settles well inside the 2.5 ns evaluation at ss
xin1 side1 tap tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u           ; 8 um2 for offset
xin2 side2 vref_in tail VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u          ; 8 um2 for offset

* The long input pair gives little gain before the latch regenerates, so the latch NMOS
* offset reaches the trip point almost whole. At 1/0.13 um they made the trip-point sigma
* 10.5 mV on VDDS. With 2/0.5 um NMOS and PMOS the decision took 2.1 ns at ss.
xnx1 out1 out2 side1 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; 0.6 um2 for offset
xnx2 out2 out1 side2 VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u          ; 0.6 um2 for offset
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

* WIRE LOADS
* Estimated from the route each net will take once drawn, at about 0.15 fF per um of Metal1
* or Metal2 with its vias: 1 fF inside a stack, 2 fF within a group of devices (about 15 um)
* and 3 fF for the tap and the reference input, which cross from the divider and the filter
* to the input pair. Both nets of a pair get the same.
cwtop top VSS 2f
cwtap tap VSS 3f
cwref vref_in VSS 3f
cwtail tail VSS 2f
cwside1 side1 VSS 2f
cwside2 side2 VSS 2f
cwout1 out1 VSS 3f
cwout2 out2 VSS 3f
cwset set VSS 2f
cwreset reset VSS 2f
cwq q VSS 2f
cwqb qb VSS 2f
cwq1 q1 VSS 1f
cwq2 q2 VSS 1f
cwqb1 qb1 VSS 1f
cwqbuf q_b VSS 2f

.ends lapwing_regulator
