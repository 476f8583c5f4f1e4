// Five-bit successive-approximation search for the bias DAC code.
// The comparator decides on each rising clk edge, and on the following falling
// edge the SAR clears the trial bit when replica_high is set and tries the next
// lower bit. After the fifth decision it asserts done, holds the code and drops
// compare_enable, which stops the comparator clock and turns on the DAC's half-unit cell.

`timescale 1ns / 1ps

module calibration_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       replica_high,
    output logic [4:0] code,
    output logic       compare_enable,
    output logic       done
);

  logic [4:0] trial;
  logic [4:0] next_code;

  always_comb begin
    next_code = code;
    if (replica_high) next_code = next_code & ~trial;
    next_code = next_code | (trial >> 1);
  end

  // search on the falling edge, half a period after the comparator decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 5'b10000;
      trial <= 5'b10000;
      done  <= 1'b0;
    end else if (!done) begin
      code  <= next_code;
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

  assign compare_enable = ~done;

endmodule
