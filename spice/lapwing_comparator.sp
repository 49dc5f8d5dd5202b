.subckt lapwing_comparator VDDA VDDD VSS IBIAS PD PREAMP_ON TOPP TOPN CLK OUT OUT_B

* PREAMPLIFIER SUPPLY
* The tail runs from VDDD behind a filter, because on VDDA it would be in triode at the 0.2 V MSB
* common mode at ss_cold.
XRFP VDDD VDDP VSS rppd w=2u l=7u  $ about 1 kohm, 0.1 V drop at 100 uA
XCFP VDDP VSS cap_cmim w=50u l=50u  $ 3.7 pF, 3.7 ns with the resistor against logic noise on VDDD

* BIAS
* The pin reaches the mirror through a PMOS switch, which PD opens, so the chip's reference
* (live through power-down) delivers nothing there. Its source is the pin, which rises to the
* switch's Vsg at 10 uA (0.59 V at ss_cold, with the diode at 0.47 V), within the reference's
* compliance.
XMBSW BIASN PD IBIAS IBIAS sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ own well on the pin; off once PD reaches VDDD
XMNB0 BIASN BIASN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ IBIAS diode; long L for mirror accuracy
XMNB1 VBP BIASN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1:1 copy into the PMOS diode
XMPB0 VBP VBP VDDP VDDP sg13_lv_pmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ same L and 5 um fingers as the tail, 1:10
XMPT TAILD VBP VDDP VDDP sg13_lv_pmos w=150u l=0.3u ng=30 as=30p ad=28.5p ps=172u pd=161.4u  $ 100 uA; wide and short for a low Vsd,sat
XCVBP VBP VDDP cap_cmim w=8u l=8u  $ 0.5 pF holds the mirror's Vsg
* The tail's drain falls about 0.4 V as its switch closes and pulls the mirror gate down through
* the tail's gate-drain capacitance. PREAMP_ON rises by VDDD at the same moment, so a small
* capacitor from it returns the same charge, and the tail is within 1% of its current by the
* sampling edge. Without it the tail ran 12% high there, and the input pair's gate charge, taken
* at the sampled input, changed as the current settled, which moved an LSB decision by 3 mV.
XCC VBP PREAMP_ON cap_cmim w=3.7u l=3.7u  $ 20 fF, from the gate-drain capacitance times the drain's swing over VDDD

* PREAMPLIFIER ENABLE
* The tail is switched at its drain, so its gate and source stay put and the current is back
* within a few hundred ps. The preamplifier is on from one period ahead of the sampling edge
* to the LSB capture, 30 of the 40 ns of a conversion.
XMENN PREB PREAMP_ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENP PREB PREAMP_ON VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPSW TAIL PREB TAILD VDDP sg13_lv_pmos w=40u l=0.13u ng=8 as=9.6p ad=8.4p ps=56.4u pd=48.4u  $ 5 mV at 100 uA

* POWER-DOWN
XMPDN BIASN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror gate to VSS
XMPDIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDIP PDB PD VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP VBP PDB VDDP VDDP sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ lifts the mirror gate, tail off

* PREAMPLIFIER
XMPIP DP TOPP TAIL TAIL sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ 4.8 um2 keeps the gate charge that moves between the top plates small
XMPIN DN TOPN TAIL TAIL sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XRLP DP VSS VSS rsil w=0.5u l=400u  $ 5 kohm; gain against the StrongARM's offset, still fast enough to recover
XRLN DN VSS VSS rsil w=0.5u l=400u

* LATCH SUPPLY
* The StrongARM runs from VDDD because Vtn + |Vtp| exceeds VDDA at ss_cold and both pairs
* then regenerate in weak inversion. Its own filter keeps the latch's kick off the preamplifier tail.
XRFL VDDD VDDL VSS rppd w=2u l=2.4u  $ about 330 ohm
XCFL VDDL VSS cap_cmim w=40u l=40u  $ 2.4 pF, 11 to 28 mV of droop while the latch fires

* CLOCK
XMCKN CLKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMCKP CLKB CLK VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* STRONGARM
XMLT T CLKB VDDL VDDL sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ a wider switch speeds ss_cold little and costs offset at ff_hot
XMLIP XP DP T T sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ L = 0.2 um lowers |Vt| and the dL mismatch
XMLIN XN DN T T sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMLCPP LP LN XP XP sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ body on its source, no body effect
XMLCPN LN LP XN XN sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLCNP LP LN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLCNN LN LP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMLRLP LP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLRLN LN CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLRXP XP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLRXN XN CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR LATCH
* LP and LN swing to VDDL, above VDDA, which only turns the PMOS of these inverters off harder
XMISN SB LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ equal small loads on LP and LN
XMISP SB LP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIRN RB LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIRP RB LN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP1 OUT SB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 OUT OUT_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN1 OUT SB QS1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQN2 QS1 OUT_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBP1 OUT_B RB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBP2 OUT_B OUT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQBN1 OUT_B RB QS2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBN2 QS2 OUT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* Estimated from the route each net will take once drawn, at about 0.15 fF per um of Metal1
* or Metal2 with its vias: 1 fF inside a stack, 2 fF within a group of devices (about 15 um),
* 3 fF across the block (about 20 um) and 5 fF for the outputs' run to the decision shifter.
* Both nets of a pair get the same.
CWVDDP VDDP VSS 3f
CWVDDL VDDL VSS 3f
CWBIASN BIASN VSS 2f
CWVBP VBP VSS 3f
CWTAIL TAIL VSS 3f
CWTAILD TAILD VSS 2f
CWPREB PREB VSS 2f
CWPDB PDB VSS 2f
CWDP DP VSS 3f
CWDN DN VSS 3f
CWCLKB CLKB VSS 3f
CWT T VSS 2f
CWXP XP VSS 2f
CWXN XN VSS 2f
CWLP LP VSS 3f
CWLN LN VSS 3f
CWSB SB VSS 2f
CWRB RB VSS 2f
CWQS1 QS1 VSS 1f
CWQS2 QS2 VSS 1f
CWOUT OUT VSS 5f
CWOUTB OUT_B VSS 5f

.ends lapwing_comparator
