* `make cosim` writes the d_cosim model card with the absolute path of the compiled
* logic. The include is relative to this file, so the deck's folder does not matter.
.include ../build/cosim/lapwing_sar_cosim_model.sp

.subckt lapwing_sar_cosim VDDD VSS CLK PD DECISION VDDS_HIGH SAMPLE COMP_CLK
+ DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0 PUMP_A PUMP_B REG_CLK BOOST PREAMP_ON
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID

* INPUT PIN LOADS
* Typical Liberty pin capacitance of the synthesised fan-out plus 2 fF of wire
Cclk CLK VSS 10.5f
Cpd PD VSS 10.6f
Cdecision DECISION VSS 12f
Cvdds_high VDDS_HIGH VSS 7.7f

* INPUT BRIDGES
* Threshold at half of the logic rail, taken from the deck's vddd parameter
Ain [CLK PD DECISION VDDS_HIGH] [clk_d pd_d decision_d vdds_high_d] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* LOGIC
Alogic [clk_d pd_d decision_d vdds_high_d]
+ [sample_z comp_clk_z dp3_z dp2_z dp1_z dp0_z dn3_z dn2_z dn1_z dn0_z
+  pump_a_z pump_b_z reg_clk_z boost_z preamp_on_z dout4_z dout3_z dout2_z dout1_z dout0_z dvalid_z]
+ null lapwing_sar_logic

* OUTPUT DELAYS
* The RTL has no delays, so each output gets the delay of the cells that drive it in the
* synthesised netlist: the clock gate (sg13g2_and2_2 with about 70 fF of clock pins), the
* capture gate (sg13g2_and2_1), sg13g2_dfrbpq_1, and the inverter or NOR gate ahead of the
* output cell. Values are the kit Liberty's at a 50 ps slew, typical (1.2 V, 25 C), slow
* (1.08 V, 125 C) or fast (1.32 V, -40 C), picked by the deck's logic rail. The slow and fast
* Liberty corners are hotter and colder than ss_cold and ff_hot, so the slow delays are
* pessimistic for settling. The output cells are transistors and carry their own delay.
* Each output has one delay for both edges, the one of the edge that starts a settling
* (a DAC switch, the comparator's evaluation). XSPICE delays are transport delays, and a
* fall delay shorter than the rise delay let a glitch's fall overtake its rise and leave
* the output stuck high.
.param logic_slow = {vddd < 1.14 ? 1 : 0}
.param logic_fast = {vddd > 1.26 ? 1 : 0}
.param clocked_delay = {logic_slow ? 593p : logic_fast ? 269p : 390p}
.param inverted_delay = {logic_slow ? 651p : logic_fast ? 298p : 429p}
.param captured_delay = {logic_slow ? 754p : logic_fast ? 344p : 497p}
.param comparator_delay = {logic_slow ? 111p : logic_fast ? 50p : 75p}
.param regulator_delay = {logic_slow ? 101p : logic_fast ? 47p : 69p}
Asample sample_z sample_d clocked
Adp3 dp3_z dp3_d captured
Adp2 dp2_z dp2_d captured
Adp1 dp1_z dp1_d captured
Adp0 dp0_z dp0_d captured
Adn3 dn3_z dn3_d captured
Adn2 dn2_z dn2_d captured
Adn1 dn1_z dn1_d captured
Adn0 dn0_z dn0_d captured
Apump_a pump_a_z pump_a_d clocked
Apump_b pump_b_z pump_b_d clocked_inverted
Adout4 dout4_z dout4_d captured
Adout3 dout3_z dout3_d captured
Adout2 dout2_z dout2_d captured
Adout1 dout1_z dout1_d captured
Adout0 dout0_z dout0_d captured
Advalid dvalid_z dvalid_d clocked
Acomp_clk comp_clk_z comp_clk_d comparator_gate
Areg_clk reg_clk_z reg_clk_d regulator_gate
Aboost boost_z boost_d clocked
Apreamp_on preamp_on_z preamp_on_d clocked
* clock gate, then a flop
.model clocked d_buffer rise_delay={clocked_delay} fall_delay={clocked_delay}
* clock gate, flop and sg13g2_inv_1
.model clocked_inverted d_buffer rise_delay={inverted_delay} fall_delay={inverted_delay}
* clock gate, capture gate, then a flop
.model captured d_buffer rise_delay={captured_delay} fall_delay={captured_delay}
* sg13g2_nor2_1 from CLK, rising edge
.model comparator_gate d_buffer rise_delay={comparator_delay} fall_delay={comparator_delay}
* sg13g2_nor2b_1 from CLK, rising edge
.model regulator_gate d_buffer rise_delay={regulator_delay} fall_delay={regulator_delay}

* OUTPUT BRIDGES
* Edges of the sg13g2_dfrbpq_1 output at the same load
Aout [sample_d comp_clk_d dp3_d dp2_d dp1_d dp0_d dn3_d dn2_d dn1_d dn0_d
+  pump_a_d pump_b_d reg_clk_d boost_d preamp_on_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [sample_a comp_clk_a dp3_a dp2_a dp1_a dp0_a dn3_a dn2_a dn1_a dn0_a
+  pump_a_a pump_b_a reg_clk_a boost_a preamp_on_a DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=31p t_fall=25p

* OUTPUT CELLS
* DOUT and DVALID leave the IP as digital pins and feed no analog block, so the
* benches read them at the bridge. Every other output goes through the kit buffer
* that rtl/cells_netlist.py gives it, sized to its load.
Xout_sample SAMPLE sample_a VDDD VSS sg13g2_buf_2
Xout_comp_clk COMP_CLK comp_clk_a VDDD VSS sg13g2_buf_4
Xout_dp3 DP3 dp3_a VDDD VSS sg13g2_buf_2
Xout_dp2 DP2 dp2_a VDDD VSS sg13g2_buf_2
Xout_dp1 DP1 dp1_a VDDD VSS sg13g2_buf_2
Xout_dp0 DP0 dp0_a VDDD VSS sg13g2_buf_2
Xout_dn3 DN3 dn3_a VDDD VSS sg13g2_buf_2
Xout_dn2 DN2 dn2_a VDDD VSS sg13g2_buf_2
Xout_dn1 DN1 dn1_a VDDD VSS sg13g2_buf_2
Xout_dn0 DN0 dn0_a VDDD VSS sg13g2_buf_2
Xout_pump_a PUMP_A pump_a_a VDDD VSS sg13g2_buf_1
Xout_pump_b PUMP_B pump_b_a VDDD VSS sg13g2_buf_1
Xout_reg_clk REG_CLK reg_clk_a VDDD VSS sg13g2_buf_2
Xout_boost BOOST boost_a VDDD VSS sg13g2_buf_1
Xout_preamp_on PREAMP_ON preamp_on_a VDDD VSS sg13g2_buf_1

.ends lapwing_sar_cosim
