// ==============================================================================
// controller_tb.sv
// Behavioural SAR testbench of the conversion controller
// ==============================================================================
`timescale 1ps / 1ps

module controller_tb;

  localparam int  PERIOD           = 3846;
  localparam int  STROBE_DELAY     = 500;
  localparam int  COMPARATOR_DELAY = 800;
  localparam real REDUNDANT_ERROR  = 7.25;
  localparam int  MAX_LEVELS       = 64;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       cmp   = 1'b0;
  logic       track;
  logic       pre_en;
  logic [9:0] p_a;
  logic [8:0] p_b;
  logic [9:0] n_a;
  logic [8:0] n_b;
  logic [9:0] data;
  logic       valid;

  wics_controller dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .track  (track),
    .pre_en (pre_en),
    .p_a    (p_a),
    .p_b    (p_b),
    .n_a    (n_a),
    .n_b    (n_b),
    .data   (data),
    .valid  (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Options and input levels
  // ----------------------------------------------------------------------------
  string mode;
  string levels_file;
  real   levels [MAX_LEVELS];
  int    level_count;
  int    failures;
  int    unknowns;
  int    wrong_decisions;

  initial begin
    int handle;
    int expected;
    real value;

    if (!$value$plusargs("mode=%s", mode)) mode = "ideal";
    if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "no +levels=FILE");
    handle = $fopen(levels_file, "r");
    if (handle == 0) $fatal(1, "cannot read %s", levels_file);
    level_count = 0;
    while ($fscanf(handle, "%f %d\n", value, expected) == 2 && level_count < MAX_LEVELS) begin
      levels[level_count] = value;
      level_count++;
    end
    $fclose(handle);
    if (level_count == 0) $fatal(1, "no levels in %s", levels_file);
  end

  task automatic fail(input string text);
    failures++;
    $display("failure at %0t ps: %s", $time, text);
  endtask

  // ----------------------------------------------------------------------------
  // Array model
  // ----------------------------------------------------------------------------
  // Differential top-plate voltage in LSB: the held input plus every bottom
  // plate's move from its reset level, weighted by its unit count.
  real held;

  // units in one half of steps 1 to 9
  function automatic int units(input int step);
    case (step)
      1:       return 128;
      2:       return 64;
      3:       return 32;
      4:       return 16;
      5:       return 8;
      6, 7:    return 4;
      8:       return 2;
      default: return 1;
    endcase
  endfunction

  function automatic real residue();
    real top_p;
    real top_n;
    top_p = real'(p_a[0]) - 1.0;
    top_n = real'(n_a[0]) - 1.0;
    for (int step = 1; step <= 9; step++) begin
      top_p += units(step) * (real'(p_a[10 - step]) - 1.0 + real'(p_b[9 - step]));
      top_n += units(step) * (real'(n_a[10 - step]) - 1.0 + real'(n_b[9 - step]));
    end
    return held + top_p - top_n;
  endfunction

  // ----------------------------------------------------------------------------
  // Sampling and comparator
  // ----------------------------------------------------------------------------
  int level_index  = 0;
  int current      = -1;
  int strobe_count = -1;
  int pending [$];
  logic [9:0] dac_bits;
  int   index;
  real  seen;
  logic decision;

  always @(posedge track) begin
    current     = level_index % level_count;
    level_index = level_index + 1;
  end

  always @(negedge track) begin
    if (rst_n && current >= 0) begin
      held         = levels[current];
      strobe_count = 0;
      pending.push_back(current);
    end
  end

  always @(negedge clk) begin
    if (strobe_count >= 0 && rst_n) begin
      index = strobe_count;

      // b(9) has switched step 10 by the strobe of b(10)
      if (index == 10) dac_bits = ~p_a;

      strobe_count = (index == 10) ? -1 : index + 1;
      #(STROBE_DELAY);
      seen     = residue();
      decision = seen > 0.0;
      if (mode == "unsettled" && index >= 1 && index <= 5
          && (seen < 0.0 ? -seen : seen) < REDUNDANT_ERROR) begin
        decision = ~decision;
        wrong_decisions++;
      end
      if (mode == "late") begin
        // the opposite value first, the decision exactly at the capturing edge
        #(COMPARATOR_DELAY) cmp = ~decision;
        @(posedge clk) cmp = decision;
      end else begin
        #(COMPARATOR_DELAY) cmp = decision;
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------------------
  function automatic int adder(input logic [9:0] bits, input logic last);
    int sum;
    sum = 512 * bits[9] + 256 * bits[8] + 128 * bits[7] + 64 * bits[6] + 32 * bits[5]
        + 16 * bits[4] + 16 * bits[3] + 8 * bits[2] + 4 * bits[1] + 2 * bits[0] + last - 8;
    return sum < 0 ? 0 : sum > 1023 ? 1023 : sum;
  endfunction

  always @(posedge clk) begin
    if (valid && rst_n) begin
      if (pending.size() == 0) begin
        fail("valid with no conversion");
      end else begin
        $display("code %0d %0d", pending.pop_front(), data);
        if (data != adder(dac_bits, 1'b0) && data != adder(dac_bits, 1'b1))
          fail($sformatf("code %0d disagrees with the DAC moves %b", data, dac_bits));
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Invariants
  // ----------------------------------------------------------------------------
  task automatic check_reset_levels(input string when);
    if (track !== 1'b0 || pre_en !== 1'b0 || p_a !== '1 || n_a !== '1 || p_b !== '0 || n_b !== '0
        || data !== '0 || valid !== 1'b0)
      fail($sformatf("%s: track %b pre_en %b p_a %b n_a %b p_b %b n_b %b data %b valid %b",
                     when, track, pre_en, p_a, n_a, p_b, n_b, data, valid));
  endtask

  always @(clk) begin
    #1;
    // a reduction XOR is x or z as soon as one bit is
    if ((^{track, pre_en, p_a, p_b, n_a, n_b, data, valid}) === 1'bx) begin
      unknowns++;
      $display("unknown at %0t ps: %b %b %b %b %b %b %b %b", $time, track, pre_en, p_a, p_b, n_a, n_b, data, valid);
    end
    if (!rst_n) check_reset_levels("in reset");
    if (track && (p_a !== '1 || n_a !== '1 || p_b !== '0 || n_b !== '0))
      fail("bottom plates not at reset while tracking");
    if (track && pre_en) fail("preamplifier enabled while tracking");
    if (p_b !== ~n_a[9:1] || n_b !== ~p_a[9:1]) fail("a- and b-halves of one step disagree");
    if ((~p_a & ~n_a) !== '0) fail("both sides moved the same step down");
  end

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------
  // Counts the rising edges from release to the first edge that raises track,
  // and checks that pre_en and valid stay low until then.
  task automatic release_reset();
    int edges;
    rst_n = 1'b1;
    edges = 0;
    do begin
      @(posedge clk) #1;
      edges++;
      if (!track && (pre_en || valid)) fail("pre_en or valid before the first track");
    end while (!track && edges < 10);
    $display("reset_hold %0d", edges);
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    strobe_count = -1;
    current = -1;
    pending.delete();
    #1 check_reset_levels("at reset");
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    failures        = 0;
    unknowns        = 0;
    wrong_decisions = 0;
    rst_n    = 1'b0;

    #1 check_reset_levels("at start");
    repeat (4) @(posedge clk);
    #(PERIOD / 3) release_reset();
    wait (level_index == level_count);
    @(posedge track);

    // reset in the middle of a conversion, then two more
    repeat (6) @(posedge clk);
    #(PERIOD / 4) assert_reset();
    repeat (3) @(posedge clk);
    level_index = 0;
    #(PERIOD / 5) release_reset();
    wait (level_index == 2);
    @(posedge track);
    repeat (2) @(posedge clk);

    $display("wrong_decisions = %0d", wrong_decisions);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(PERIOD * 13 * (2 * MAX_LEVELS + 8));
    $display("failures = time-out");
    $finish;
  end

endmodule
