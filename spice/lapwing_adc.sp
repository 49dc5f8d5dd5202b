.subckt lapwing_adc VDDA VDDD VSS VDDS INP INN VREF IBIAS PD
+ SAMPLE COMP_CLK DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0 PUMP_A PUMP_B REG_CLK BOOST PREAMP_ON DECISION VDDS_HIGH

* SUPPLY DECOUPLING
* 10 pF on each rail keeps a 200 MHz logic edge to a few mV at the 1 ohm pin
XCDA1 VDDA VSS cap_cmim w=58u l=58u
XCDA2 VDDA VSS cap_cmim w=58u l=58u
XCDD1 VDDD VSS cap_cmim w=58u l=58u
XCDD2 VDDD VSS cap_cmim w=58u l=58u

* BOOSTED SUPPLY
XPUMP VDDA VSS VDDS PUMP_A PUMP_B BOOST lapwing_pump
XREG VDDD VSS VDDS VREF REG_CLK PD VDDS_HIGH lapwing_regulator

* SAMPLING PATH
XSHIFT VDDD VDDS VSS SAMPLE GATE_IN GATE_IN_B lapwing_shifter_up
XDRV VDDS VSS GATE_IN GATE lapwing_driver
XSW VSS GATE INP INN TOPP TOPN lapwing_sampler
XDAC VDDA VSS TOPP TOPN DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0 lapwing_dac

* COMPARATOR
XCMP VDDA VDDD VSS IBIAS PD PREAMP_ON TOPP TOPN COMP_CLK CMP_OUT CMP_OUT_B lapwing_comparator
XDEC VDDA VDDD VSS CMP_OUT CMP_OUT_B DECISION lapwing_shifter_dec

.ends lapwing_adc
