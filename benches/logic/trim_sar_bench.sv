`timescale 1ns / 1ps

module trim_sar_bench;

  localparam real PERIOD = 100.0;
  localparam real STEP_MV = 0.64;
  localparam int SEARCH_CYCLES = 60;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] load_code = 5'b00000;
  logic       load_half = 1'b0;
  logic       cmp_out = 1'b0;
  logic [4:0] trim;
  logic       trimh;
  logic       cmp_clk;
  logic       done;

  int failures = 0;

  trim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .load(load),
      .load_code(load_code),
      .load_half(load_half),
      .cmp_out(cmp_out),
      .trim(trim),
      .trimh(trimh),
      .cmp_clk(cmp_clk),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator against the DAC
  // out - out_ref is STEP_MV * trim - threshold_mv, half a step higher with
  // trimh. the decision is latched on
  // the strobe's rising edge and held through the precharge, as the NAND latch
  // does, and within noise_mv of the threshold it flips on every strobe
  real  threshold_mv = 0.0;
  real  noise_mv = 0.0;
  logic flip = 1'b0;
  int   strobes = 0;
  logic [4:0] strobe_codes[0:15];
  logic       strobe_decisions[0:15];

  function automatic real difference_mv(input logic [4:0] code, input logic half = 1'b0);
    return STEP_MV * (code + 0.5 * half) - threshold_mv;
  endfunction

  always @(posedge cmp_clk) begin
    logic decision;
    if (trimh !== 1'b0) fail("trimh high during a search");
    if (noise_mv > 0.0 && difference_mv(trim) < noise_mv && difference_mv(trim) > -noise_mv) begin
      decision = flip;
      flip = ~flip;
    end else begin
      decision = difference_mv(trim) > 0.0;
    end
    if (strobes < 16) begin
      strobe_codes[strobes] = trim;
      strobe_decisions[strobes] = decision;
    end
    strobes = strobes + 1;
    #5 cmp_out = decision;
  end

  task automatic fail(input string message);
    failures = failures + 1;
    $display("check failed at %0t: %s", $realtime, message);
  endtask

  // strobe width and settling
  // a strobe is one clock wide and comes at least eight clocks after trim last
  // moved, and trim holds while it is high
  int since_trim = 0;
  int strobe_width = 0;
  logic [4:0] last_trim = 5'b10000;

  always @(negedge clk) begin
    if (rst_n) begin
      if (cmp_clk && trim !== last_trim) fail("trim moved while the strobe was high");
      if (trim !== last_trim) since_trim = 0;
      else since_trim = since_trim + 1;
      last_trim = trim;
      if (cmp_clk) begin
        if (strobe_width == 0 && since_trim < 8) fail($sformatf("strobe %0d clocks after trim moved", since_trim));
        strobe_width = strobe_width + 1;
        if (strobe_width > 1) fail("strobe wider than one clock");
      end else begin
        strobe_width = 0;
      end
    end else begin
      strobe_width = 0;
      since_trim = 0;
      last_trim = trim;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // start is raised and lowered at negative edges, away from the sar's edges
  task automatic run_search(input int hold_cycles, output logic [4:0] code, output logic finished);
    int waited;
    @(negedge clk);
    strobes = 0;
    start = 1'b1;
    @(negedge clk);
    if (done !== 1'b0) fail("done not low once a search started");
    if (trim !== 5'b10000 || trimh !== 1'b0) fail($sformatf("first trial %b with trimh %b, not 10000 with 0", trim, trimh));
    if (hold_cycles == 0) start = 1'b0;
    waited = 1;
    while (done !== 1'b1 && waited < SEARCH_CYCLES) begin
      if (done !== 1'b0) fail("done unknown during a search");
      @(negedge clk);
      waited = waited + 1;
      if (waited == hold_cycles) start = 1'b0;
    end
    finished = done === 1'b1;
    code = trim;
    if (!finished) begin
      fail($sformatf("done did not rise within %0d clocks", SEARCH_CYCLES));
      start = 1'b0;
      return;
    end
    if (strobes != 5) fail($sformatf("%0d strobes in a search, not 5", strobes));
    if (cmp_clk !== 1'b0) fail("strobe high with done");
    if (trimh !== 1'b1) fail("trimh not high with done");

    // code held while done, with start still high and after it falls
    repeat (4) begin
      @(negedge clk);
      if (trim !== code || trimh !== 1'b1) fail($sformatf("trim moved from %0d to %0d while done", code, trim));
      if (done !== 1'b1) fail("done fell before a new start");
      if (cmp_clk !== 1'b0) fail("strobe while done");
    end
    start = 1'b0;
    repeat (3) begin
      @(negedge clk);
      if (trim !== code || trimh !== 1'b1 || done !== 1'b1 || cmp_clk !== 1'b0) fail("code, done or strobe moved after start fell");
    end
    if (strobes != 5) fail($sformatf("%0d strobes by the end of a search, not 5", strobes));
  endtask

  // the code that the recorded strobes call for
  // each trial is the code so far with the next bit set, and a high decision
  // clears that bit
  task automatic expected_from_strobes(output logic [4:0] code, output int mismatches);
    code = 5'b00000;
    mismatches = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      logic [4:0] trial = code | (5'b00001 << bit_index);
      if (strobe_codes[4-bit_index] !== trial) mismatches = mismatches + 1;
      if (!strobe_decisions[4-bit_index]) code = trial;
    end
  endtask

  task automatic search_for(input real threshold, input int expected, input string label, input int hold_cycles = 60);
    logic [4:0] code;
    logic finished;
    int mismatches;
    logic [4:0] from_strobes;
    threshold_mv = threshold;
    run_search(hold_cycles, code, finished);
    if (!finished) return;
    expected_from_strobes(from_strobes, mismatches);
    if (mismatches != 0) fail($sformatf("%s: %0d trials out of order", label, mismatches));
    if (code !== from_strobes) fail($sformatf("%s: code %0d, decisions call for %0d", label, code, from_strobes));
    if (expected >= 0 && code !== expected[4:0]) fail($sformatf("%s: code %0d, not %0d", label, code, expected));

    // within the DAC's reach the residual is centred, at most half a step either way
    if (threshold >= 0.0 && threshold <= STEP_MV * 31.0) begin
      real residual = difference_mv(code, trimh);
      if (residual > STEP_MV / 2 + 1e-6 || residual < -STEP_MV / 2 - 1e-6)
        fail($sformatf("%s: residual %.3f mV, more than half a step", label, residual));
    end
  endtask

  // load of a stored code, held high for the given clocks
  task automatic load_stored(input logic [4:0] code, input logic half, input int hold_cycles = 1);
    @(negedge clk);
    strobes = 0;
    load_code = code;
    load_half = half;
    load = 1'b1;
    repeat (hold_cycles) @(negedge clk);
    load = 1'b0;
    load_code = ~code;
    load_half = ~half;
    if (trim !== code || trimh !== half) fail($sformatf("loaded %b %b, trim reads %b %b", code, half, trim, trimh));
    if (done !== 1'b1) fail("done not high once a code was loaded");
    repeat (3) @(negedge clk);
    if (trim !== code || trimh !== half || done !== 1'b1) fail("loaded code not held once load fell");
    if (strobes != 0 || cmp_clk !== 1'b0) fail("strobe during a load");
  endtask

  initial begin
    logic [4:0] first_code;
    logic [4:0] code;
    logic finished;

    $timeformat(-9, 1, " ns", 0);

    // reset dropped and released between clock edges
    #20 rst_n = 1'b0;
    #5;
    if (trim !== 5'b10000 || trimh !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0) fail("outputs not at reset values in reset");
    #50 rst_n = 1'b1;
    cycles(3);
    if (trim !== 5'b10000 || trimh !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0 || strobes != 0) fail("sar moved without start");

    // every target code, threshold midway between two codes
    for (int target = 0; target < 32; target++)
      search_for(STEP_MV * (target + 0.5), target, $sformatf("target %0d", target));

    // thresholds near one code and near the next
    for (int target = 0; target < 31; target += 3) begin
      search_for(STEP_MV * (target + 0.05), target, $sformatf("target %0d low", target));
      search_for(STEP_MV * (target + 0.95), target, $sformatf("target %0d high", target));
    end

    // both ends and beyond them
    search_for(-20.0, 0, "below code 0");
    search_for(STEP_MV * 0.001, 0, "just above code 0");
    search_for(40.0, 31, "above code 31");
    search_for(STEP_MV * 30.999, 30, "just below code 31");

    // a start held for one clock only
    search_for(STEP_MV * 9.5, 9, "short start", 0);

    // threshold on a code: the decision there flips on every strobe, so two
    // searches in a row give the codes either side
    noise_mv = STEP_MV / 4;
    for (int target = 1; target < 32; target += 5) begin
      flip = 1'b0;
      search_for(STEP_MV * target, target, $sformatf("flip at %0d, first search", target));
      search_for(STEP_MV * target, target - 1, $sformatf("flip at %0d, second search", target));
    end
    noise_mv = 0.0;

    // two searches in a row see the same code at the same offset
    threshold_mv = STEP_MV * 21.5;
    run_search(60, first_code, finished);
    run_search(60, code, finished);
    if (code !== first_code || code !== 5'd21) fail($sformatf("repeated search gave %0d then %0d", first_code, code));

    // reset in the middle of a search, once while settling and once on the strobe
    threshold_mv = STEP_MV * 6.5;
    @(negedge clk);
    strobes = 0;
    start = 1'b1;
    cycles(23);
    #10 rst_n = 1'b0;
    #5;
    if (trim !== 5'b10000 || trimh !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0) fail("reset during settling left outputs moved");
    start = 1'b0;
    #21 rst_n = 1'b1;
    cycles(12);
    if (trim !== 5'b10000 || trimh !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0) fail("sar ran on after reset with start low");

    @(negedge clk);
    start = 1'b1;
    wait (cmp_clk === 1'b1);
    #10 rst_n = 1'b0;
    #5;
    if (trim !== 5'b10000 || trimh !== 1'b0 || cmp_clk !== 1'b0 || done !== 1'b0) fail("reset on the strobe left outputs moved");
    start = 1'b0;
    #30 rst_n = 1'b1;
    cycles(12);
    if (done !== 1'b0 || cmp_clk !== 1'b0) fail("sar ran on after reset on the strobe");
    search_for(STEP_MV * 6.5, 6, "after reset mid-search");

    // reset once done, then a new search
    #20 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    cycles(2);
    if (done !== 1'b0 || trim !== 5'b10000 || trimh !== 1'b0) fail("reset after done left done or the code");
    search_for(STEP_MV * 27.5, 27, "after reset once done");

    // stored code loaded at power-up, every code with either half
    #20 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    cycles(2);
    for (int stored = 0; stored < 64; stored++)
      load_stored(stored[5:1], stored[0]);
    load_stored(5'd13, 1'b1, 4);

    // a search after a load starts from 10000 with trimh low
    search_for(STEP_MV * 18.5, 18, "search after a load");

    // load ignored during a search and while done with start high
    threshold_mv = STEP_MV * 11.5;
    @(negedge clk);
    strobes = 0;
    start = 1'b1;
    cycles(17);
    load_code = 5'd3;
    load_half = 1'b0;
    load = 1'b1;
    wait (done === 1'b1);
    @(negedge clk);
    if (trim !== 5'd11 || trimh !== 1'b1) fail($sformatf("load during a search gave %0d %b, not 11 1", trim, trimh));
    load = 1'b0;
    start = 1'b0;
    cycles(3);

    // start and load together: the search wins
    @(negedge clk);
    strobes = 0;
    load_code = 5'd30;
    load_half = 1'b1;
    load = 1'b1;
    start = 1'b1;
    @(negedge clk);
    load = 1'b0;
    if (done !== 1'b0 || trim !== 5'b10000 || trimh !== 1'b0) fail("load taken with start high");
    wait (done === 1'b1);
    @(negedge clk);
    if (trim !== 5'd11) fail($sformatf("search with load high gave %0d, not 11", trim));
    start = 1'b0;
    cycles(3);

    // reset after a load returns the reset values
    load_stored(5'd7, 1'b0);
    #20 rst_n = 1'b0;
    #5;
    if (trim !== 5'b10000 || trimh !== 1'b0 || done !== 1'b0) fail("reset after a load left the code");
    #20 rst_n = 1'b1;
    cycles(2);

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "trim_sar bench: %0d failures", failures);
    $finish;
  end

  // a hung search must still end the run
  initial begin
    #(PERIOD * 20000);
    fail("the bench did not finish");
    $display("failures = %0d", failures);
    $fatal(1, "trim_sar bench: time-out");
  end

endmodule
