// Flat vector ports around lapwing_sar for the ngspice d_cosim model.
`timescale 1ns / 1ps

module lapwing_sar_cosim (
    input  logic [3:0]  pins_in,  // CLK PD DECISION VDDS_HIGH
    output logic [20:0] pins_out  // SAMPLE COMP_CLK DP[3:0] DN[3:0] PUMP_A PUMP_B REG_CLK BOOST PREAMP_ON DOUT[4:0] DVALID
);

  lapwing_sar sar (
      .CLK      (pins_in[3]),
      .PD       (pins_in[2]),
      .DECISION (pins_in[1]),
      .VDDS_HIGH(pins_in[0]),
      .SAMPLE   (pins_out[20]),
      .COMP_CLK (pins_out[19]),
      .DP       (pins_out[18:15]),
      .DN       (pins_out[14:11]),
      .PUMP_A   (pins_out[10]),
      .PUMP_B   (pins_out[9]),
      .REG_CLK  (pins_out[8]),
      .BOOST    (pins_out[7]),
      .PREAMP_ON(pins_out[6]),
      .DOUT     (pins_out[5:1]),
      .DVALID   (pins_out[0])
  );

endmodule
