.subckt lapwing_comparator VDDA VSS IBIAS PD TOPP TOPN CLK OUT OUT_B
* -- bias: 10 uA in IBIAS -> NMOS diode -> 1:1 NMOS mirror -> PMOS diode -> x10 PMOS tail
XMNB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ IBIAS diode; long L for mirror accuracy, ~10 uA
XMNB1 VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1:1 copy that pulls 10 uA from the PMOS diode
XMPB0 VBP VBP VDDA VDDA sg13_lv_pmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ PMOS diode, same L and 5 um fingers as the tail (3 vs 30 fingers: 1:10)
XMPT TAIL VBP VDDA VDDA sg13_lv_pmos w=150u l=0.3u ng=30 as=30p ad=28.5p ps=172u pd=161.4u  $ preamp tail 100 uA (x10); wide and short so Vsd,sat ~0.11 V at ss_cold
* -- power-down: PD high grounds the NMOS mirror gate and lifts the PMOS mirror gate to VDDA
XMPDN IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ shorts the IBIAS diode when PD = 1 (takes the 10 uA to VSS)
XMPDIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ PD inverter on VDDA; PD is 1.2 V on an NMOS gate only
XMPDIP PDB PD VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ PD inverter pull-up (off when PD = VDDD > VDDA)
XMPDP VBP PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls VBP to VDDA when PD = 1, so the tail is off
* -- preamplifier: near-threshold PMOS pair, body on its own source (no body effect), rsil loads to VSS
XMPIP DP TOPP TAIL TAIL sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ input pair: 4.8 um2 keeps the gate charge, which moves between the plates with the pair's current, under a tenth of the 0.6 pF top plate; L = 0.2 um lowers |Vt| for headroom
XMPIN DN TOPN TAIL TAIL sg13_lv_pmos w=24u l=0.2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ input pair, matched separate instance
XRLP DP VSS VSS rsil w=0.5u l=290u  $ rsil ~3.6 kohm (0.5 x 290 um, ~7 ohm/sq): 50 uA gives 0.18 V output CM
XRLN DN VSS VSS rsil w=0.5u l=290u  $ load, matched separate instance
* -- clock: CLKB = not CLK on VDDA (CLK at VDDD level keeps the PMOS firmly off)
XMCKN CLKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ clock inverter; drives the latch tail and resets
XMCKP CLKB CLK VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ clock inverter pull-up
* -- PMOS-input latch (StrongARM without the PMOS cross pair): reset (CLK = 0) pulls LP, LN to VSS;
*    evaluate (CLK = 1) turns on the tail; the input pair charges LP/LN and the NMOS cross pair regenerates.
*    The PMOS cross pair is left out on purpose: at 0.85 V and ss_cold Vtn + |Vtp| > VDDA, so a full StrongARM
*    regenerates in weak inversion (6.5 ns to resolve 1 mV). Here the input pair keeps pushing current, so the
*    NMOS pair regenerates in strong inversion; the price is a current through the losing side until reset.
XMLT T CLKB VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ latch tail switch; its width limits the evaluate current
XMLIP LP DP T T sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ latch input; L=0.2 lowers |Vt| and the 2 nm dL mismatch
XMLIN LN DN T T sg13_lv_pmos w=6u l=0.2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ latch input, matched separate instance
XMLCNP LP LN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ cross NMOS regeneration, strong inversion
XMLCNN LN LP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ cross NMOS, matched
XMLRLP LP CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset of LP while CLK = 0
XMLRLN LN CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reset of LN while CLK = 0
* -- equal inverter loads on LP/LN, then a NAND SR latch that holds through the reset half-period
XMISN SB LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ SB = not LP; small, equal load on both latch outputs
XMISP SB LP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pull-up twice the NMOS for a balanced edge
XMIRN RB LN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ RB = not LN, matched
XMIRP RB LN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matched
XMQP1 OUT SB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ SR latch: SB low sets OUT
XMQP2 OUT OUT_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ SR latch feedback
XMQN1 OUT SB QS1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series NMOS of the NAND
XMQN2 QS1 OUT_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series NMOS of the NAND
XMQBP1 OUT_B RB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ SR latch: RB low sets OUT_B
XMQBP2 OUT_B OUT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ SR latch feedback
XMQBN1 OUT_B RB QS2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series NMOS of the NAND
XMQBN2 QS2 OUT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series NMOS of the NAND
.ends lapwing_comparator
