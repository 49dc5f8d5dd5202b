`timescale 1ns / 1ps

module lapwing_sar_tb;

  localparam real TRIP = 1.19;  // regulator set point on VDDS
  localparam real SHARE = 0.02;  // pump charge sharing ratio
  localparam real DROOP = 0.5e-3;  // VDDS load per clock
  localparam real VDDS_MIN = 1.12;
  localparam real VDDS_MAX = 1.26;
  localparam real PERIOD = 5.0;
  localparam real COMPARATOR_DELAY = 1.5;
  localparam real REGULATOR_DELAY = 0.8;
  localparam int HOLDOFF = 24;
  localparam int MIN_CODES = 220;
  localparam real GUARD_SIGMAS = 4.0;  // noise sigmas between a checked residue and its threshold
  localparam real GUARD_LSB = 0.01;

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic DECISION;
  logic VDDS_HIGH = 1'b0;
  logic SAMPLE, COMP_CLK, PUMP_A, PUMP_B, REG_CLK, BOOST, PREAMP_ON, DVALID;
  logic [3:0] DP, DN;
  logic [4:0] DOUT;

  lapwing_sar dut (.*);

  lapwing_front_end #(
      .DECISION_DELAY(COMPARATOR_DELAY)
  ) front_end (
      .SAMPLE  (SAMPLE),
      .COMP_CLK(COMP_CLK),
      .PD      (PD),
      .DP      (DP),
      .DN      (DN),
      .DECISION(DECISION)
  );

  // FRONT END PARAMETERS
  string parameters_path;
  real lsb = 1.0;

  initial begin
    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "no +params=FILE");
    front_end.load(parameters_path);
    front_end.noise_on = 1'b1;
    front_end.seed = 23;
    lsb = front_end.vdda / 57.6;
  end

  always #(PERIOD / 2) CLK = ~CLK;

  // CHECKS
  int failures = 0;
  int codes_checked = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // PUMP AND REGULATOR
  real vdds = 0.0;
  bit stale_latch = 1'b0;  // PD leaves VDDS_HIGH as it was

  always @(posedge REG_CLK) VDDS_HIGH <= #(REGULATOR_DELAY) (vdds > TRIP);
  always @(posedge PD) if (!stale_latch) VDDS_HIGH <= 1'b0;

  always @(PUMP_A) if (!PD && !$isunknown(PUMP_A)) vdds += (2.0 * front_end.vdda - vdds) * SHARE;
  always @(posedge CLK) if (!PD && vdds > DROOP) vdds -= DROOP;

  // INPUT
  int sample_index = 0;

  // Ramp from below to above full scale, then a sine near full scale.
  function automatic real stimulus(input int n);
    if (n < 120) return (-18.0 + 36.0 * n / 120.0 + 0.137) * lsb;
    return 15.8 * lsb * $sin(2.0 * 3.14159265358979 * 13.0 * n / 64.0) + 0.071 * lsb;
  endfunction

  always @(posedge SAMPLE) begin
    front_end.vin = stimulus(sample_index);
    front_end.vdds = vdds;
    sample_index++;
  end

  // MONITOR
  // State seen by the bench since the last release of PD.
  int edge_count = 0;  // rising CLK edges since release
  int regulator_pulses = 0;  // REG_CLK pulses since the last rising edge
  int pump_steps = 0;  // pump edges since release
  int start_edge = -1;  // edge that started the first conversion
  int high_edge = -1;  // edge that registered the first fresh VDDS high
  int low_edge = -1;  // edge that registered the first fresh VDDS low before it
  int phase = -1;  // conversion period k, -1 outside conversion
  bit high_release = 1'b0;  // PD fell in a high half, the synchroniser may or may not see that edge
  realtime release_time = 0.0;
  logic pump_before;
  logic vdds_high_before;

  always @(posedge REG_CLK) if (!PD) regulator_pulses++;

  always @(negedge PD) begin
    edge_count = 0;
    pump_steps = 0;
    start_edge = -1;
    high_edge = -1;
    low_edge = -1;
    phase = -1;
    high_release = CLK;
    release_time = $realtime;
  end

  always @(posedge CLK) begin
    bit fresh;
    bit toggled;
    bit sample_rose;
    bit sample_before;
    int expected;
    real margin;

    pump_before = PUMP_A;
    vdds_high_before = VDDS_HIGH;
    sample_before = SAMPLE;
    fresh = regulator_pulses == 1;
    check(regulator_pulses <= 1, "more than one REG_CLK pulse in one period");
    regulator_pulses = 0;

    #0.5;
    if (PD) begin
      check(!SAMPLE && !COMP_CLK && !REG_CLK && DP == 4'd0 && DN == 4'd0 && !DVALID && DOUT == 5'd0,
            "outputs not in reset while PD is high");
      check(PREAMP_ON === 1'b0 && BOOST === 1'b0, "PREAMP_ON or BOOST high while PD is high");
      check(PUMP_A === pump_before && PUMP_B === ~PUMP_A, "pump phases moved during power-down");
    end else begin
      edge_count++;
      toggled = PUMP_A !== pump_before;
      sample_rose = SAMPLE && !sample_before;
      if (toggled) pump_steps++;
      check(PUMP_B === ~PUMP_A, "PUMP_B is not the complement of PUMP_A");

      // Conversion period as the bench sees it
      if (sample_rose) phase = 7;
      else if (phase >= 0) phase = (phase + 1) % 8;

      if (fresh && vdds_high_before && high_edge < 0) high_edge = edge_count;
      if (fresh && !vdds_high_before && high_edge < 0 && low_edge < 0) low_edge = edge_count;

      // Boost from the edge after the first fresh VDDS low to the edge after the
      // first fresh VDDS high, as the synchroniser passes them on
      if (edge_count >= 2)
        check(BOOST === (low_edge > 0 && edge_count > low_edge && (high_edge < 0 || edge_count == high_edge)),
              $sformatf("BOOST wrong at clock %0d", edge_count));
      else if (!high_release) check(BOOST === 1'b0, "BOOST high inside the reset synchroniser");

      // First conversion after release: R3 and hold-off
      if (sample_rose && start_edge < 0) begin
        start_edge = edge_count;
        check(high_edge > 0, "conversion started before a fresh comparison reported VDDS high");
        check(edge_count > high_edge, "conversion started at the edge that took VDDS high, not after the synchroniser");
        check(pump_steps > 0, "conversion started before the pump had run");
        check($realtime - release_time >= HOLDOFF * PERIOD && edge_count > HOLDOFF,
              $sformatf("conversion started %0.1f ns after release", $realtime - release_time));
        check(edge_count <= (high_edge + 1 > HOLDOFF + 2 ? high_edge + 1 : HOLDOFF + 2) + 1,
              "conversion started later than the first edge that allows it");
      end
      if (start_edge < 0) begin
        check(!SAMPLE && !COMP_CLK && DP == 4'd0 && DN == 4'd0, "conversion activity before the first conversion");
        check(!DVALID, "DVALID before the first conversion");
        check(PREAMP_ON === 1'b0, "PREAMP_ON before the first conversion");
      end

      // Pump rules
      if (phase >= 0) begin
        // R1: one fresh low comparison, one pump edge, tracking edges only
        if (toggled)
          check(fresh && !vdds_high_before && (phase == 7 || phase <= 1),
                $sformatf("pump edge at k = %0d without its own fresh low comparison", phase));
        if (fresh && !vdds_high_before) check(toggled, "fresh low comparison gave no pump edge");
      end else if (edge_count > 2) begin
        if (high_edge < 0) begin
          // R2: a pump edge on every clock that no fresh high comparison stops
          check(toggled == !(fresh && vdds_high_before), "wake-up edge without a pump edge");
        end else begin
          check(toggled == (fresh && !vdds_high_before), "pump edge not matched to a fresh low comparison");
        end
      end else if (edge_count == 1 || !high_release) begin
        check(!toggled, "pump edge inside the reset synchroniser");
      end

      // Switch pattern
      if (phase >= 0) begin
        check(vdds >= VDDS_MIN && vdds <= VDDS_MAX, $sformatf("VDDS at %0.3f V while converting", vdds));
        check(SAMPLE == (phase == 7 || phase <= 1), $sformatf("SAMPLE wrong at k = %0d", phase));
        check((DP & DN) == 4'd0, "DP and DN both set");
        for (int j = 0; j < 4; j++)
          check((DP[j] | DN[j]) == (phase >= 2 && phase <= 6 && phase >= 6 - j),
                $sformatf("switch %0d wrong at k = %0d", j, phase));
        check(DVALID == (phase == 7 && edge_count > start_edge), $sformatf("DVALID wrong at k = %0d", phase));
        check(PREAMP_ON === (phase >= 1 && phase <= 6), $sformatf("PREAMP_ON wrong at k = %0d", phase));
      end

      // Codes, against the noiseless code of the held sample where noise cannot move a decision
      if (DVALID) begin
        front_end.convert(front_end.held, expected, margin);
        if (margin > GUARD_SIGMAS * front_end.noise + GUARD_LSB * lsb) begin
          check(DOUT == expected[4:0],
                $sformatf("code %0d for %0.3f LSB held, expected %0d", DOUT, front_end.held / lsb, expected));
          codes_checked++;
        end
      end
    end
  end

  // Clock gating seen in the low half
  always @(negedge CLK) begin
    #0.5;
    if (!PD && edge_count > 2) begin
      if (phase >= 0) begin
        check(COMP_CLK == (phase >= 2 && phase <= 6), $sformatf("COMP_CLK wrong at k = %0d", phase));
        check(REG_CLK == (phase == 6 || phase == 7 || phase == 0), $sformatf("REG_CLK wrong at k = %0d", phase));
        check(PREAMP_ON === (phase >= 1 && phase <= 6), $sformatf("PREAMP_ON wrong in the low half of k = %0d", phase));
      end else begin
        check(!COMP_CLK, "COMP_CLK outside a conversion");
        check(REG_CLK, "no comparison on a falling edge outside a conversion");
      end
    end
  end

  always @(posedge CLK) begin
    #(PERIOD / 4);
    check(!COMP_CLK && !REG_CLK, "comparator or regulator clock high in the high half");
  end

  // SEQUENCE
  task automatic clocks(input int n);
    repeat (n) @(posedge CLK);
  endtask

  task automatic wait_phase(input int k);
    do @(posedge CLK); while (phase != k);
  endtask

  initial begin
    // Wake-up from a discharged VDDS
    #1.0 PD = 1'b1;  // an edge, so that the asynchronous resets act
    clocks(10);
    @(negedge CLK) #1.0 PD = 1'b0;
    wait (start_edge > 0);
    $display("wake-up from 0 V: first conversion at clock %0d, %0d pump edges, VDDS %0.3f V",
             start_edge, pump_steps, vdds);
    repeat (120) @(posedge DVALID);

    // Long power-down entered mid-conversion, VDDS_HIGH stuck at 1
    wait_phase(4);
    #1.2 stale_latch = 1'b1;
    VDDS_HIGH = 1'b1;
    PD = 1'b1;
    clocks(30);
    vdds = 0.0;
    @(posedge CLK) #1.0 PD = 1'b0;  // released in the high half
    wait (start_edge < 0);
    wait (start_edge > 0);
    $display("release with a stale VDDS_HIGH: first conversion at clock %0d, %0d pump edges",
             start_edge, pump_steps);
    stale_latch = 1'b0;
    repeat (60) @(posedge DVALID);

    // Short power-down, VDDS still above the trip point
    wait_phase(5);
    #3.0 PD = 1'b1;
    clocks(4);
    @(negedge CLK) #0.7 PD = 1'b0;
    wait (start_edge < 0);
    wait (start_edge > 0);
    $display("short power-down: first conversion at clock %0d, first fresh high at clock %0d",
             start_edge, high_edge);
    repeat (120) @(posedge DVALID);
    clocks(2);

    check(codes_checked >= MIN_CODES, $sformatf("only %0d codes checked", codes_checked));
    $display("codes checked = %0d", codes_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung sequence must not pass
  initial begin
    #(PERIOD * 8 * 400);
    $display("FAIL: sequence did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
