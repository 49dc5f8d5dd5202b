// Real-number front end of one lapwing-sar channel, and the SAR logic run on it.
`timescale 1ns / 1ps

module lapwing_front_end #(
    parameter real DECISION_DELAY = 1.5  // ns after COMP_CLK, inside its low half
) (
    input  logic       SAMPLE,
    input  logic       COMP_CLK,
    input  logic       PD,
    input  logic [3:0] DP,
    input  logic [3:0] DN,
    output logic       DECISION
);

  localparam real PI = 3.14159265358979;

  real vin = 0.0;  // vinp - vinn, set by the bench before each sampling edge
  real vdds = 0.0;  // pump output, likewise
  bit noise_on = 1'b1;
  integer seed = 1;

  initial DECISION = 1'b0;

  // PARAMETERS
  localparam int COUNT = 25;
  string names[COUNT] = '{
      "vdda_v", "input_cm_v",
      "sampler_a0_v", "sampler_a1", "sampler_a2_per_v", "sampler_a3_per_v2",
      "sampler_vdds0_v", "sampler_b0", "sampler_b1_per_v",
      "vdds_min_v", "vdds_max_v",
      "dac_weight_p3", "dac_weight_p2", "dac_weight_p1", "dac_weight_p0",
      "dac_weight_n3", "dac_weight_n2", "dac_weight_n1", "dac_weight_n0", "dac_step_growth_per_v",
      "comparator_offset_msb_v", "comparator_offset_lsb_v",
      "comparator_cm_msb_v", "comparator_cm_lsb_v", "comparator_noise_v"
  };
  real values[COUNT];

  real vdda, input_cm;
  real a0, a1, a2, a3, vdds0, b0, b1;
  real vdds_min, vdds_max;
  real wp[4], wn[4];  // capacitor steps, fraction of VDDA
  real growth;  // per volt of the switched plate above the common mode
  real offset_msb, offset_lsb, cm_msb, cm_lsb;
  real noise;  // rms, V

  // TEXT
  function automatic bit blank(input byte c);
    return c == " " || c == "\t" || c == "\r" || c == "\n";
  endfunction

  // Line without its comment and without surrounding white space
  function automatic string content(input string line);
    int first, last;
    last = line.len() - 1;
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin
        last = i - 1;
        break;
      end
    first = 0;
    while (first <= last && blank(line[first])) first++;
    while (last >= first && blank(line[last])) last--;
    if (last < first) return "";
    return line.substr(first, last);
  endfunction

  function automatic bit finite(input real value);
    return value - value == 0.0;
  endfunction

  task automatic to_real(input string text, output bit ok, output real value);
    string rest;
    value = 0.0;
    ok = $sscanf(text, "%f%s", value, rest) == 1 && finite(value);
  endtask

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  // PARAMETER FILE
  task automatic load(input string path);
    int fd, number, equals, index;
    string line, text, name;
    real value;
    bit ok;
    bit [COUNT-1:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", path);
    seen = '0;
    number = 0;
    line = "";
    while ($fgets(line, fd) > 0) begin
      number++;
      text = content(line);
      if (text.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < text.len() && equals < 0; i++) if (text[i] == "=") equals = i;
      if (equals < 1) $fatal(1, "%s:%0d: expected \"name = value\"", path, number);
      name = content(text.substr(0, equals - 1));
      index = index_of(name);
      if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, number, name);
      ok = 1'b0;
      if (equals < text.len() - 1) to_real(content(text.substr(equals + 1, text.len() - 1)), ok, value);
      if (!ok) $fatal(1, "%s:%0d: %s has no finite number", path, number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "%s: parameter %s is missing", path, names[i]);

    vdda = values[0];
    input_cm = values[1];
    a0 = values[2];
    a1 = values[3];
    a2 = values[4];
    a3 = values[5];
    vdds0 = values[6];
    b0 = values[7];
    b1 = values[8];
    vdds_min = values[9];
    vdds_max = values[10];
    for (int j = 0; j < 4; j++) begin
      wp[j] = values[14-j];
      wn[j] = values[18-j];
    end
    growth = values[19];
    offset_msb = values[20];
    offset_lsb = values[21];
    cm_msb = values[22];
    cm_lsb = values[23];
    noise = values[24];
    if (cm_msb == cm_lsb) $fatal(1, "%s: the comparator offset needs two distinct common modes", path);
  endtask

  // SAMPLER
  real held = 0.0;

  function automatic real sampled(input real x, input real supply);
    return a0 + a1 * x + a2 * x ** 2 + a3 * x ** 3 + (supply - vdds0) * (b0 + b1 * x);
  endfunction

  always @(negedge SAMPLE) if (!PD) held = sampled(vin, vdds);

  // DAC
  // Steps are taken MSB first, as the conversion takes them. The plate that a step pulls
  // down starts |level|/2 above the common mode, where the switch junctions and the
  // preamplifier gates load it less, so its step grows by growth * |level|/2.
  // Gives the residue, or with common set the plates' common mode.
  function automatic real plates(input real sample, input logic [3:0] p, input logic [3:0] n, input bit common);
    real level, cm, step;
    level = sample;
    cm = input_cm;
    for (int j = 3; j >= 0; j--) begin
      if (p[j]) begin
        step = vdda * wp[j] * (1.0 + growth * $abs(level) / 2.0);
        level -= step;
        cm -= step / 2.0;
      end
      if (n[j]) begin
        step = vdda * wn[j] * (1.0 + growth * $abs(level) / 2.0);
        level += step;
        cm -= step / 2.0;
      end
    end
    return common ? cm : level;
  endfunction

  function automatic real residue(input real sample, input logic [3:0] p, input logic [3:0] n);
    return plates(sample, p, n, 1'b0);
  endfunction

  function automatic real common_mode(input real sample, input logic [3:0] p, input logic [3:0] n);
    return plates(sample, p, n, 1'b1);
  endfunction

  // COMPARATOR
  // The offset is the residue at which the decision flips.
  function automatic real offset(input real cm);
    return offset_msb + (offset_lsb - offset_msb) * (cm_msb - cm) / (cm_msb - cm_lsb);
  endfunction

  function automatic real gaussian();
    int unsigned first, second;
    first = $random(seed);
    second = $random(seed);
    return $sqrt(-2.0 * $ln((first + 1.0) / 4294967296.0)) * $cos(2.0 * PI * second / 4294967296.0);
  endfunction

  always @(posedge COMP_CLK) begin
    real disturbance;
    disturbance = noise_on ? noise * gaussian() : 0.0;
    DECISION <= #(DECISION_DELAY) residue(held, DP, DN) + disturbance > offset(common_mode(held, DP, DN));
  end

  // NOISELESS CODE
  // Code that these equations give for a held sample, and the smallest distance
  // of any of its residues from the comparator threshold.
  task automatic convert(input real sample, output int code, output real margin);
    logic [3:0] p, n;
    real level, threshold;
    bit decision;
    p = 4'd0;
    n = 4'd0;
    code = 0;
    margin = 1.0e9;
    for (int j = 4; j >= 0; j--) begin
      level = residue(sample, p, n);
      threshold = offset(common_mode(sample, p, n));
      decision = level > threshold;
      if ($abs(level - threshold) < margin) margin = $abs(level - threshold);
      code = 2 * code + decision;
      if (j > 0) begin
        p[j-1] = decision;
        n[j-1] = !decision;
      end
    end
  endtask

endmodule

module lapwing_adc_model;

  localparam real PERIOD = 5.0;
  localparam real REGULATOR_DELAY = 0.8;
  localparam int SPARE_CONVERSIONS = 16;  // release, hold-off and the last code

  logic CLK = 1'b0;
  logic PD = 1'b0;
  logic VDDS_HIGH = 1'b0;
  logic DECISION, SAMPLE, COMP_CLK, PUMP_A, PUMP_B, REG_CLK, BOOST, PREAMP_ON, DVALID;
  logic [3:0] DP, DN;
  logic [4:0] DOUT;

  lapwing_sar sar (.*);

  lapwing_front_end front_end (
      .SAMPLE  (SAMPLE),
      .COMP_CLK(COMP_CLK),
      .PD      (PD),
      .DP      (DP),
      .DN      (DN),
      .DECISION(DECISION)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // REGULATOR
  always @(posedge REG_CLK) VDDS_HIGH <= #(REGULATOR_DELAY) 1'b1;

  // RECORD
  real inputs[$];
  real supplies[$];
  int samples = 0;
  int written = 0;
  int codes_fd = 0;

  task automatic read_inputs(input string path);
    int fd, number;
    string line, text, rest;
    real x, supply;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the inputs file %s", path);
    number = 0;
    line = "";
    while ($fgets(line, fd) > 0) begin
      number++;
      text = front_end.content(line);
      if (text.len() == 0) continue;
      if ($sscanf(text, "%f %f%s", x, supply, rest) != 2 || !front_end.finite(x) || !front_end.finite(supply))
        $fatal(1, "%s:%0d: expected \"x vdds\" in volts, got \"%s\"", path, number, text);
      inputs.push_back(x);
      supplies.push_back(supply);
    end
    $fclose(fd);
    if (inputs.size() == 0) $fatal(1, "%s holds no input", path);
  endtask

  // The input of conversion n is set on the tracking edge ahead of its sampling edge.
  always @(posedge SAMPLE)
    if (!PD) begin
      if (samples < inputs.size()) begin
        front_end.vin = inputs[samples];
        front_end.vdds = supplies[samples];
      end
      samples++;
    end

  // DOUT is read one nanosecond after DVALID, clear of the capture edge.
  always @(posedge DVALID) begin
    #1.0;
    if ($isunknown(DOUT)) $fatal(1, "unknown code at %0.1f ns", $realtime);
    if (written < inputs.size()) $fdisplay(codes_fd, "%0d", DOUT);
    written++;
  end

  // RUN
  initial begin
    string parameters_path, inputs_path, codes_path;
    int noise, clocks, limit;

    if (!$value$plusargs("params=%s", parameters_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    noise = 1;
    if ($value$plusargs("noise=%d", noise) && noise != 0 && noise != 1) $fatal(1, "+noise must be 0 or 1");
    if (!$value$plusargs("seed=%d", front_end.seed)) front_end.seed = 1;
    front_end.noise_on = noise;

    front_end.load(parameters_path);
    read_inputs(inputs_path);
    codes_fd = $fopen(codes_path, "w");
    if (codes_fd == 0) $fatal(1, "cannot write %s", codes_path);

    // An edge on PD, so that the asynchronous resets act
    #1.0 PD = 1'b1;
    repeat (4) @(posedge CLK);
    @(negedge CLK) #1.0 PD = 1'b0;

    limit = 8 * (inputs.size() + SPARE_CONVERSIONS);
    clocks = 0;
    while (written < inputs.size() && clocks < limit) begin
      @(posedge CLK);
      clocks++;
    end
    $fclose(codes_fd);
    if (written != inputs.size())
      $fatal(1, "ran out of time after %0d clocks: %0d codes for %0d inputs", clocks, written, inputs.size());
    $finish;
  end

endmodule
