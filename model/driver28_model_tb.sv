// Start-up of the model with the clock and reset of the whole-circuit bench

`timescale 1ns / 1ps

module driver28_model_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real iref = 100e-6;
  logic clock_running = 1'b1;

  logic [4:0] code;
  logic compare_enable;
  logic replica_high;
  logic done;
  real gain_db;
  real replica_drop;
  real reference_drop;

  real reset_pulse_ns;
  real clock_stop_ns;
  real stop_ns = 1000.0;

  driver28_model dut (
      .clk(clk),
      .rst_n(rst_n),
      .iref(iref),
      .code(code),
      .compare_enable(compare_enable),
      .replica_high(replica_high),
      .done(done),
      .gain_db(gain_db),
      .replica_drop(replica_drop),
      .reference_drop(reference_drop)
  );

  // clock rises at 150 ns + k 100 ns
  initial begin
    #100;
    forever begin
      #50 if (clock_running) clk = 1'b1;
      #50 clk = 1'b0;
    end
  end

  // decisions and code updates
  always @(posedge clk)
    $display("model t=%0.1f ns decide code=%0d replica_drop=%0.6f reference_drop=%0.6f", $realtime, code,
             replica_drop, reference_drop);
  always @(negedge clk)
    if (rst_n) $strobe("model t=%0.1f ns code=%0d replica_high=%0b compare_enable=%0b done=%0b", $realtime, code,
                        replica_high, compare_enable, done);

  // run settings, the parameter file is read by the model itself
  initial begin
    void'($value$plusargs("iref=%f", iref));
    if ($value$plusargs("reset_pulse=%f", reset_pulse_ns))
      fork
        begin
          #(reset_pulse_ns) rst_n = 1'b0;
          $display("model t=%0.1f ns reset asserted", $realtime);
          #100 rst_n = 1'b1;
          $display("model t=%0.1f ns reset released", $realtime);
        end
      join_none
    if ($value$plusargs("clock_stop=%f", clock_stop_ns))
      fork
        begin
          #(clock_stop_ns) clock_running = 1'b0;
          $display("model t=%0.1f ns clock stopped", $realtime);
        end
      join_none
    void'($value$plusargs("stop=%f", stop_ns));

    #225 rst_n = 1'b1;
    #(stop_ns - 225.0);

    $display("model code = %0d", code);
    $display("model done = %0d", done);
    $display("model compare_enable = %0d", compare_enable);
    $display("model gain_db = %0.6f", gain_db);
    $display("model replica_drop = %0.6e", replica_drop);
    $display("model reference_drop = %0.6e", reference_drop);
    $finish;
  end

endmodule
