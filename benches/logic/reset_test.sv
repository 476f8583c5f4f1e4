// Unknown outputs of calibration_sar from reset to a few cycles after done
`timescale 1ns / 1ps

module reset_test;

  localparam real HALF_PERIOD = 50.0;
  localparam int AFTER_DONE = 4;

  logic clk = 1'b0;
  logic rst_n;
  logic replica_high = 1'b0;
  logic [4:0] code;
  logic compare_enable;
  logic done;

  int target = 0;
  bit checking = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;
  int searches = 0;

  calibration_sar sar (
      .clk(clk),
      .rst_n(rst_n),
      .replica_high(replica_high),
      .code(code),
      .compare_enable(compare_enable),
      .done(done)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // comparator stand-in, deciding on the rising edge
  always @(posedge clk) replica_high <= #2 (int'(code) > target);

  task automatic check(string where);
    samples++;
    // Icarus 13 gives $isunknown of a concatenation as 1, so the x and z test is a reduction
    if ((^{code, compare_enable, done}) === 1'bx) begin
      unknown_outputs++;
      $display("reset_test: unknown output at %0d ns (%s): code=%b compare_enable=%b done=%b",
               $time, where, code, compare_enable, done);
    end
  endtask

  // every output change, then both clock phases just after and just before each edge
  always @(code or compare_enable or done) if (checking) check("output change");
  always @(clk) if (checking) begin
    #1 check(clk ? "after rise" : "after fall");
    #(HALF_PERIOD - 2) check(clk ? "before fall" : "before rise");
  end

  task automatic report;
    $display("reset_test: %0d samples over %0d searches", samples, searches);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  // one search from a reset released at the given offset after a rising edge
  task automatic search(int goal, real release_offset);
    int cycles;
    target = goal;
    rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (2) @(posedge clk);
    #(release_offset) rst_n = 1'b1;

    cycles = 0;
    while (!done && cycles < 12) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1) begin
      report();
      $fatal(1, "reset_test: done not asserted after 12 cycles (target %0d)", goal);
    end
    repeat (AFTER_DONE) @(posedge clk);
    searches++;
  endtask

  initial begin
    // the x-to-0 step of rst_n is the power-on reset
    #5 rst_n = 1'b0;

    for (int goal = -1; goal <= 32; goal++) search(goal, 10.0);

    // reset released in the high phase, at the falling edge and in the low phase
    search(12, 49.0);
    search(12, 50.0);
    search(12, 51.0);
    search(12, 99.0);
    search(12, 100.0);

    // reset asserted in the middle of a search
    target = 7;
    @(posedge clk) #10 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    #10 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b0;
    search(25, 10.0);

    checking = 1'b0;
    report();
    $finish;
  end

endmodule
