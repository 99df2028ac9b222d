`timescale 1ns / 1ps

module trim_sar_reset;

  localparam real PERIOD = 100.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'bx;
  logic cmp_out = 1'bx;
  logic load = 1'bx;
  logic [4:0] load_code = 5'bxxxxx;
  logic load_half = 1'bx;
  wire [4:0] trim;
  wire trimh;
  wire cmp_clk;
  wire done;

  int checks = 0;
  int unknowns = 0;
  logic checking = 1'b0;
  logic toggling = 1'b0;
  int unsigned seed = 1;
  int unsigned draw;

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

  // $isunknown on each output alone, because on a concatenation Icarus
  // reports known values as unknown
  task automatic check_outputs(input string where);
    checks = checks + 1;
    if ($isunknown(trim) || $isunknown(trimh) || $isunknown(cmp_clk) || $isunknown(done)) begin
      unknowns = unknowns + 1;
      $display("unknown output %s at %0t: trim %b, trimh %b, cmp_clk %b, done %b", where, $realtime, trim, trimh,
               cmp_clk, done);
    end
  endtask

  always @(posedge clk) if (checking) #1 check_outputs("after a rising edge");
  always @(negedge clk) if (checking) check_outputs("at a falling edge");

  // the latch stays unknown until its first strobe, then holds each decision
  always @(posedge cmp_clk) begin
    draw = $urandom(seed);
    seed = seed + 1;
    #5 cmp_out = draw[0];
  end

  // the outside world moves start, load and cmp_out away from the clock
  // edges; the stored code changes only while load is low
  always @(posedge clk) begin
    if (toggling) begin
      #30;
      draw = $urandom(seed);
      seed = seed + 1;
      if (draw[3:0] == 4'd0) start = ~start;
      if (draw[7:4] == 4'd0 && cmp_out !== 1'bx) cmp_out = ~cmp_out;
      if (draw[11:8] == 4'd0) load = ~load;
      if (!load) {load_code, load_half} = draw[21:16];
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset started high, dropped and released between clock edges, with
    // start and cmp_out unknown throughout
    #20 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_outputs("once reset fell");
    #354 rst_n = 1'b1;
    repeat (8) @(negedge clk);

    // start and load driven and toggling, then left unknown again
    #10 start = 1'b0;
    load = 1'b0;
    toggling = 1'b1;
    repeat (300) @(negedge clk);
    toggling = 1'b0;
    #10 start = 1'bx;
    load = 1'bx;
    load_code = 5'bxxxxx;
    load_half = 1'bx;
    repeat (20) @(negedge clk);

    // reset again in the middle of whatever runs, inputs still toggling
    #10 start = 1'b1;
    load = 1'b0;
    toggling = 1'b1;
    repeat (25) @(negedge clk);
    #10 rst_n = 1'b0;
    #1 check_outputs("once reset fell again");
    #2 start = 1'bx;
    load = 1'bx;
    cmp_out = 1'bx;
    #20 check_outputs("in reset");
    #30 rst_n = 1'b1;
    repeat (8) @(negedge clk);
    #10 start = 1'b0;
    load = 1'b0;
    repeat (200) @(negedge clk);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0) $fatal(1, "trim_sar reset test: %0d checks saw an unknown output", unknowns);
    $finish;
  end

endmodule
