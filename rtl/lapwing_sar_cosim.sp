* `make cosim` writes the d_cosim model card with the absolute path of the compiled
* logic. The include is relative to this file, so the deck's folder does not matter.
.include ../build/cosim/lapwing_sar_cosim_model.sp

.subckt lapwing_sar_cosim VDDD VSS CLK PD DECISION VDDS_HIGH SAMPLE COMP_CLK
+ DP3 DP2 DP1 DP0 DN3 DN2 DN1 DN0 PUMP_A PUMP_B REG_CLK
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
+  pump_a_z pump_b_z reg_clk_z dout4_z dout3_z dout2_z dout1_z dout0_z dvalid_z]
+ null lapwing_sar_logic

* OUTPUT DELAYS
* The RTL has no delays. Each output gets the typical Liberty delay of the cell
* that drives it, at a 50 ps input slew and a 4.6 fF load (buf_2 input and wire).
* Clock-tree latency is left out.
Asample sample_z sample_d clock_to_q
Adp3 dp3_z dp3_d clock_to_q
Adp2 dp2_z dp2_d clock_to_q
Adp1 dp1_z dp1_d clock_to_q
Adp0 dp0_z dp0_d clock_to_q
Adn3 dn3_z dn3_d clock_to_q
Adn2 dn2_z dn2_d clock_to_q
Adn1 dn1_z dn1_d clock_to_q
Adn0 dn0_z dn0_d clock_to_q
Apump_a pump_a_z pump_a_d clock_to_q
Apump_b pump_b_z pump_b_d clock_to_q_inverted
Adout4 dout4_z dout4_d clock_to_q
Adout3 dout3_z dout3_d clock_to_q
Adout2 dout2_z dout2_d clock_to_q
Adout1 dout1_z dout1_d clock_to_q
Adout0 dout0_z dout0_d clock_to_q
Advalid dvalid_z dvalid_d clock_to_q
Acomp_clk comp_clk_z comp_clk_d comparator_gate
Areg_clk reg_clk_z reg_clk_d regulator_gate
* sg13g2_dfrbpq_1 CLK to Q
.model clock_to_q d_buffer rise_delay=182p fall_delay=178p
* sg13g2_dfrbpq_1 then sg13g2_inv_1
.model clock_to_q_inverted d_buffer rise_delay=212p fall_delay=216p
* sg13g2_nor2_1 from CLK
.model comparator_gate d_buffer rise_delay=73p fall_delay=45p
* sg13g2_nor2b_1 from CLK
.model regulator_gate d_buffer rise_delay=67p fall_delay=40p

* OUTPUT BRIDGES
* Edges of the sg13g2_dfrbpq_1 output at the same load
Aout [sample_d comp_clk_d dp3_d dp2_d dp1_d dp0_d dn3_d dn2_d dn1_d dn0_d
+  pump_a_d pump_b_d reg_clk_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [sample_a comp_clk_a dp3_a dp2_a dp1_a dp0_a dn3_a dn2_a dn1_a dn0_a
+  pump_a_a pump_b_a reg_clk_a DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=31p t_fall=25p

* OUTPUT CELLS
* DOUT and DVALID leave the IP as digital pins and feed no analog block, so the
* benches read them at the bridge. Every other output goes through a kit buffer.
Xout_sample SAMPLE sample_a VDDD VSS sg13g2_buf_2
Xout_comp_clk COMP_CLK comp_clk_a VDDD VSS sg13g2_buf_2
Xout_dp3 DP3 dp3_a VDDD VSS sg13g2_buf_2
Xout_dp2 DP2 dp2_a VDDD VSS sg13g2_buf_2
Xout_dp1 DP1 dp1_a VDDD VSS sg13g2_buf_2
Xout_dp0 DP0 dp0_a VDDD VSS sg13g2_buf_2
Xout_dn3 DN3 dn3_a VDDD VSS sg13g2_buf_2
Xout_dn2 DN2 dn2_a VDDD VSS sg13g2_buf_2
Xout_dn1 DN1 dn1_a VDDD VSS sg13g2_buf_2
Xout_dn0 DN0 dn0_a VDDD VSS sg13g2_buf_2
Xout_pump_a PUMP_A pump_a_a VDDD VSS sg13g2_buf_2
Xout_pump_b PUMP_B pump_b_a VDDD VSS sg13g2_buf_2
Xout_reg_clk REG_CLK reg_clk_a VDDD VSS sg13g2_buf_2

.ends lapwing_sar_cosim
