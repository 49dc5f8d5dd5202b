// SAR sequencer, DAC switch registers and pump regulation of one lapwing-sar channel.
`timescale 1ns / 1ps

module lapwing_sar (
    input  logic       CLK,
    input  logic       PD,
    input  logic       DECISION,
    input  logic       VDDS_HIGH,
    output logic       SAMPLE,
    output logic       COMP_CLK,
    output logic [3:0] DP,
    output logic [3:0] DN,
    output logic       PUMP_A,
    output logic       PUMP_B,
    output logic       REG_CLK,
    output logic       BOOST,
    output logic       PREAMP_ON,
    output logic [4:0] DOUT,
    output logic       DVALID
);

  // A release in the high half of CLK gives the synchroniser one short extra
  // edge, so one more edge is counted to keep at least 24 whole clocks.
  localparam int HOLDOFF = 24;  // clocks from release to the earliest conversion
  localparam int SYNC_EDGES = 2;  // edges spent in the reset synchroniser
  localparam int HOLDOFF_COUNT = HOLDOFF - SYNC_EDGES + 1;

  // CLOCK GATE AND RESET SYNCHRONISER
  logic clock;
  logic [1:0] release_sync;
  logic reset_n;

  lapwing_sar_clock_gate clock_gate (
      .CLK   (CLK),
      .enable(~PD),
      .clock (clock)
  );

  assign reset_n = release_sync[1];

  // SEQUENCE
  logic [2:0] k;  // conversion period, 7 = first tracking period
  logic [4:0] holdoff;
  logic settled;
  logic awake;  // a fresh comparison has reported VDDS high since release
  logic boost;  // from the first fresh low comparison to the first fresh high one
  logic converting;
  logic regulate;  // REG_CLK enable for the low half of this period
  logic comparing;  // COMP_CLK enable, also releases the DAC registers
  logic pump;
  logic preamp;  // preamplifier bias, from one period ahead of the sampling edge to the LSB capture
  logic vdds_high;
  logic vdds_low;
  logic vdds_sampled;  // VDDS_HIGH at the last edge, the synchroniser
  logic compared;  // regulate at the last edge, so the comparison ahead of it was fresh
  logic fresh_high;
  logic fresh_low;
  logic start;
  logic [2:0] k_next;
  logic converting_next;

  // A comparison is valid only in the period after a REG_CLK pulse. Because
  // regulate is cleared by the reset, a latch state left over from before
  // power-down is never taken.
  assign vdds_high = regulate & VDDS_HIGH;
  assign vdds_low = regulate & ~VDDS_HIGH;

  // The regulator's StrongARM decides ever later as its overdrive falls, so
  // VDDS_HIGH can reach the logic inside a register's setup window. Only the
  // synchroniser and the pump phase register take it. The start, awake and
  // the boost take the synchroniser's copy, one clock later, so every register
  // that the start fans out to sees one decision, and the synchroniser has a
  // whole clock to resolve a decision that came inside its own setup window.
  assign fresh_high = compared & vdds_sampled;
  assign fresh_low = compared & ~vdds_sampled;

  assign settled = holdoff == HOLDOFF_COUNT[4:0];
  // The first conversion starts at the first edge that allows it, whatever k
  // was, because k means nothing until then. Waiting for k = 6 cost up to
  // seven clocks of wake-up.
  assign start = ~converting & settled & (awake | fresh_high);
  assign k_next = start ? 3'd7 : k + 3'd1;
  assign converting_next = converting | start;

  // WAKE-UP REGISTERS
  // Both synchronisers, the hold-off count, awake and converting have all settled
  // by the edge that starts the first conversion, so their clock stops there
  // until the next power-down. They share one enable latch, because each latch
  // is clocked on every edge and would cost more than the few wake-up edges
  // that a finer split saves.
  logic wake_enable;  // latched while the clock is low
  logic wake_clock;

  always_latch if (!clock) wake_enable <= ~converting;

  assign wake_clock = clock & wake_enable;

  always_ff @(posedge wake_clock or posedge PD)
    if (PD) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  always_ff @(posedge wake_clock or negedge reset_n)
    if (!reset_n) begin
      vdds_sampled <= 1'b0;
      compared     <= 1'b0;
      holdoff      <= 5'd0;
      awake        <= 1'b0;
      boost        <= 1'b0;
      converting   <= 1'b0;
    end else begin
      vdds_sampled <= VDDS_HIGH;
      compared     <= regulate;
      holdoff      <= settled ? holdoff : holdoff + 5'd1;
      awake        <= awake | fresh_high;
      boost        <= ~fresh_high & ~awake & (boost | fresh_low);
      converting   <= converting_next;
    end

  // CONVERSION REGISTERS
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      k          <= 3'd0;
      regulate   <= 1'b0;
      comparing  <= 1'b0;
      SAMPLE     <= 1'b0;
      DVALID     <= 1'b0;
      pump       <= 1'b0;
      preamp     <= 1'b0;
    end else begin
      k          <= k_next;

      // Outside a conversion the regulator compares on every falling edge.
      // While converting it compares only ahead of the tracking edges.
      regulate   <= ~converting_next | (k_next == 3'd6) | (k_next == 3'd7) | (k_next == 3'd0);
      comparing  <= converting_next & (k_next >= 3'd2) & (k_next <= 3'd6);
      SAMPLE     <= converting_next & ((k_next == 3'd7) | (k_next <= 3'd1));
      DVALID     <= converting & (k_next == 3'd7);

      // The preamplifier turns on one period ahead of the sampling edge, so the
      // charge that its input pair takes as it turns on comes from the tracking
      // input rather than from the held top plates.
      preamp     <= converting_next & (k_next >= 3'd1) & (k_next <= 3'd6);

      // Until the first valid VDDS high the pump steps on every edge that
      // no fresh comparison holds back. After it, one fresh low comparison
      // allows exactly one step. The phase register takes VDDS_HIGH itself,
      // so that the comparison gates the edge right after it. A decision too
      // late for its setup leaves that one edge to the decision before, which
      // happens only with VDDS within a few mV of the trip point.
      if (awake ? vdds_low : ~vdds_high) pump <= ~pump;
    end

  assign PUMP_A = pump;
  assign PUMP_B = ~pump;
  assign PREAMP_ON = preamp;

  // The pump's wake-up capacitor runs from the edge after the first fresh low
  // comparison to the edge after the first fresh high one, as the synchroniser
  // sees them. A boosted step from just below the trip point is the largest
  // step that the pump makes. The first edge after release steps the pump with no
  // comparison behind it, so the boost waits for one: after a power-down with
  // VDDS still in its window that blind step is one small step, not a boosted
  // one.
  assign BOOST = boost;

  // Raw CLK rather than the gated clock, so that PD rising in the high half
  // cannot cut a short pulse out of either output.
  assign COMP_CLK = ~CLK & comparing;
  assign REG_CLK = ~CLK & regulate;

  // BIT CAPTURE CLOCKS
  // The capture half-period has no room for a steering mux ahead of the D
  // pins, so each bit register gets its own clock, enabled by a latch that is
  // open while the clock is low ahead of its capture edge. DN takes DECISION
  // through one inverter, because the kit's only flop with a set input has a
  // scan mux ahead of D. The latches have no reset: PD holds the clock low,
  // so they stay open and follow comparing, which the reset clears.
  logic [4:0] capture_enable;  // [4] MSB at the k = 3 edge ... [0] LSB at the k = 7 edge
  logic [4:0] capture_clock;

  always_latch
    if (!clock)
      for (int i = 0; i < 5; i++)
        capture_enable[i] <= comparing & (k == 3'(6 - i));

  assign capture_clock = {5{clock}} & capture_enable;

  // DAC SWITCH REGISTERS
  // Cleared asynchronously while comparing is low, so every switch is back at
  // VDDA from the k = 7 edge. The output register takes the upper bits from
  // these registers at that same edge, ahead of the clear.
  for (genvar j = 0; j < 4; j++) begin : g_switch
    always_ff @(posedge capture_clock[j+1] or negedge comparing)
      if (!comparing) begin
        DP[j] <= 1'b0;
        DN[j] <= 1'b0;
      end else begin
        DP[j] <= DECISION;
        DN[j] <= ~DECISION;
      end
  end

  // OUTPUT REGISTER
  always_ff @(posedge capture_clock[0] or negedge reset_n)
    if (!reset_n) DOUT <= 5'd0;
    else DOUT <= {DP, DECISION};

endmodule

// Kept as a module of its own, so that synthesis cannot merge PD into other
// gates and every flop is clocked through this one AND gate.
module lapwing_sar_clock_gate (
    input  logic CLK,
    input  logic enable,
    output logic clock
);
  assign clock = CLK & enable;
endmodule
