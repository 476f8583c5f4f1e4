// Vector ports for ngspice d_cosim
`timescale 1ns / 1ps

module calibration_sar_cosim (
    input  logic [2:0] inputs,   // clk, rst_n, replica_high
    output logic [6:0] outputs   // code[4:0], compare_enable, done
);

  calibration_sar sar (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .replica_high(inputs[0]),
      .code(outputs[6:2]),
      .compare_enable(outputs[1]),
      .done(outputs[0])
  );

endmodule
