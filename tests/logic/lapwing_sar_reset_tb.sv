`timescale 1ns / 1ps

module lapwing_sar_reset_tb;

  localparam real PERIOD = 5.0;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic DECISION = 1'b0;
  logic VDDS_HIGH = 1'b0;
  logic SAMPLE, COMP_CLK, PUMP_A, PUMP_B, REG_CLK, BOOST, PREAMP_ON, DVALID;
  logic [3:0] DP, DN;
  logic [4:0] DOUT;

  lapwing_sar dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // Known but changing inputs, so that every path is exercised after release
  always @(posedge CLK) begin
    DECISION <= #1.8 $urandom & 1;
  end
  always @(posedge REG_CLK) VDDS_HIGH <= #0.8 ($urandom % 3) == 0;

  int seed = 11;
  int unknowns = 0;
  int samples = 0;
  bit reset_seen = 1'b0;

  task automatic count_unknowns();
    logic [20:0] outputs;
    outputs = {SAMPLE, COMP_CLK, DP, DN, PUMP_A, PUMP_B, REG_CLK, BOOST, PREAMP_ON, DOUT, DVALID};
    for (int i = 0; i < 21; i++) if ($isunknown(outputs[i])) unknowns++;
    samples++;
  endtask

  // Sampled in both halves of every period once PD has been asserted
  always @(CLK) if (reset_seen) begin
    #1.0 count_unknowns();
  end

  initial begin
    // PD rises before the first clock edge, so that no flop can pick up a
    // known value from its inputs ahead of the reset
    void'($urandom(seed));
    #0.5 PD = 1'b1;
    reset_seen = 1'b1;
    #0.1 count_unknowns();
    repeat (6) @(posedge CLK);
    #0.9 PD = 1'b0;
    repeat (400) @(posedge CLK);
    $display("reset test: %0d output samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
