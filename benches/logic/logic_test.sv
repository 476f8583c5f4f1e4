// Self-checking testbench of calibration_sar inside the real-number model of driver28
`timescale 1ns / 1ps

module logic_test;

  localparam real HALF_PERIOD = 50.0;
  localparam int HOLD_CYCLES = 4;

  logic clk = 1'b0;
  logic rst_n;
  real iref = 100e-6;
  bit clock_running = 1'b1;

  logic [4:0] code;
  logic compare_enable;
  logic replica_high;
  logic done;
  real gain_db;
  real replica_drop;
  real reference_drop;

  // model parameters that set the comparator threshold
  real unit_ratio;
  real copy_ratio;
  real base_units;
  real half_cell;
  real replica_ratio;
  real sense_resistance;
  real reference_resistance;
  real comparator_offset;

  int failures = 0;
  int searches = 0;
  realtime last_fall = 0;

  driver28_model model (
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

  // The clock stays at its level while clock_running is low, so a hold can start in either phase.
  always begin
    #(HALF_PERIOD);
    if (clock_running) clk = ~clk;
  end

  always @(negedge clk) last_fall = $realtime;

  task automatic fail(string message);
    failures++;
    $display("logic_test: FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // the code may move only on a falling edge or with reset
  always @(code) if (rst_n === 1'b1 && $realtime != last_fall && $realtime > 0)
    fail($sformatf("code changed to %0d away from a falling edge", code));

  // parameter file, the same one the model reads
  function automatic real read_parameter(string path, string wanted);
    int file;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_test: cannot open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        while (!$feof(file) && $fgetc(file) != "\n");
        continue;
      end
      if ($fscanf(file, "%f", value) != 1) $fatal(1, "logic_test: %s has no number", name);
      if (name == wanted) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "logic_test: %s is not in %s", wanted, path);
    return 0.0;
  endfunction

  // Replica current against the reference at one code during the search, where the half-unit
  // cell is off: replica_high when Iu (N0 + code) k Rsense > c iref Rref - offset, with Iu a
  // ratio of iref. iref then scales both sides, so the comparator offset is the lever that moves
  // the threshold here. The testbench writes it into the model.
  function automatic real threshold_code(real offset);
    return (copy_ratio * iref * reference_resistance - offset)
           / (unit_ratio * iref * replica_ratio * sense_resistance) - base_units;
  endfunction

  function automatic bit decision(int trial, real reference);
    return real'(trial) > threshold_code(reference);
  endfunction

  function automatic int expected_code(real reference);
    real threshold = threshold_code(reference);
    if (threshold < 0.0) return 0;
    if (threshold >= 31.0) return 31;
    return $rtoi($floor(threshold));
  endfunction

  // comparator offset that puts the threshold at a given code position
  function automatic real offset_for(real position);
    return copy_ratio * iref * reference_resistance
           - (position + base_units) * unit_ratio * iref * replica_ratio * sense_resistance;
  endfunction

  function automatic bit close(real measured, real wanted);
    real scale = (wanted < 0.0 ? -wanted : wanted) + 1e-12;
    real error = measured - wanted;
    return (error < 0.0 ? -error : error) <= 1e-9 * scale;
  endfunction

  // code after a given falling edge of the search, from the decisions of the equations
  function automatic int step_code(real reference, int last_step);
    int trial = 16;
    for (int step = 1; step <= last_step; step++) begin
      int bit_index = 5 - step;
      if (decision(trial, reference)) trial &= ~(1 << bit_index);
      if (step < 5) trial |= 1 << (bit_index - 1);
    end
    return trial;
  endfunction

  task automatic check_reset_state(string label);
    if (code !== 5'b10000 || compare_enable !== 1'b1 || done !== 1'b0)
      fail($sformatf("%s: in reset code=%b compare_enable=%b done=%b", label, code, compare_enable, done));
  endtask

  // Reset is released in the high phase (10 ns after a rising edge) or in the low phase (60 ns).
  // Released in the high phase, the first update takes the decision made on code 10000 in reset.
  task automatic start_search(real reference, string label, real release_delay = 10.0);
    model.comparator_offset = reference;
    rst_n = 1'b0;
    @(posedge clk);
    #1 check_reset_state(label);
    @(posedge clk);
    #(release_delay) rst_n = 1'b1;
  endtask

  // Five falling edges after a release, each checked against the trajectory. Clock holds, if
  // any, are placed after the given steps.
  task automatic finish_search(real reference, string label, int hold_after = 0, bit hold_high = 1'b0);
    int held;
    for (int step = 1; step <= 5; step++) begin
      @(negedge clk);
      #1;
      if (code !== step_code(reference, step))
        fail($sformatf("%s: code %0d after step %0d, equations give %0d", label, code, step,
                       step_code(reference, step)));
      if (done !== (step == 5))
        fail($sformatf("%s: done=%b after step %0d", label, done, step));
      if (compare_enable !== !done)
        fail($sformatf("%s: compare_enable=%b with done=%b", label, compare_enable, done));
      if (step == hold_after) begin
        if (hold_high) @(posedge clk);
        #5 clock_running = 1'b0;
        held = code;
        #2000;
        if (code !== held || done !== 1'b0 || compare_enable !== 1'b1)
          fail($sformatf("%s: code %0d moved to %0d while the clock was held", label, held, code));
        clock_running = 1'b1;
      end
    end

    if (code !== expected_code(reference))
      fail($sformatf("%s: calibrated code %0d, equations give %0d (threshold %0.3f)", label, code,
                     expected_code(reference), threshold_code(reference)));
    if (!close(reference_drop, copy_ratio * iref * reference_resistance))
      fail($sformatf("%s: reference_drop %g V against %g V", label, reference_drop,
                     copy_ratio * iref * reference_resistance));
    if (!close(replica_drop, unit_ratio * iref * (base_units + code + half_cell) * replica_ratio * sense_resistance))
      fail($sformatf("%s: replica_drop %g V after the search does not follow the code", label, replica_drop));

    // code held after done
    held = code;
    repeat (HOLD_CYCLES) @(posedge clk);
    if (code !== held || done !== 1'b1 || compare_enable !== 1'b0)
      fail($sformatf("%s: code %0d, done=%b, compare_enable=%b after done", label, code, done, compare_enable));
    searches++;
  endtask

  task automatic calibrate(real reference, string label, real release_delay = 10.0);
    start_search(reference, label, release_delay);
    finish_search(reference, label);
  endtask

  initial begin
    string path;

    // the x-to-0 step of rst_n is the power-on reset
    #1 rst_n = 1'b0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_test: no +params=PATH given");
    unit_ratio = read_parameter(path, "dac_unit_ratio");
    copy_ratio = read_parameter(path, "copy_ratio");
    base_units = read_parameter(path, "dac_base_units");
    half_cell = read_parameter(path, "dac_half_cell");
    replica_ratio = read_parameter(path, "replica_ratio");
    sense_resistance = read_parameter(path, "sense_resistance");
    reference_resistance = read_parameter(path, "reference_resistance");
    comparator_offset = read_parameter(path, "comparator_offset");

    // threshold between codes, from below code 0 to above code 31
    for (int position = -3; position <= 34; position++)
      calibrate(offset_for(position + 0.5), $sformatf("threshold %0.1f", position + 0.5), position % 2 ? 60.0 : 10.0);

    // close to either side of a code boundary
    calibrate(offset_for(12.02), "threshold 12.02");
    calibrate(offset_for(12.98), "threshold 12.98");
    calibrate(offset_for(0.02), "threshold 0.02");
    calibrate(offset_for(30.98), "threshold 30.98");

    // the PTAT reference at -20 and 85 C with the fitted offset, then back to 27 C
    iref = 84.34e-6;
    calibrate(comparator_offset, "iref 84.34 uA");
    iref = 119.32e-6;
    calibrate(comparator_offset, "iref 119.32 uA");
    iref = 100e-6;
    calibrate(comparator_offset, "iref 100 uA");

    // reset in the middle of a search, then a full search at another threshold
    start_search(offset_for(27.5), "reset in search");
    repeat (2) @(negedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset_state("reset in search");
    model.comparator_offset = offset_for(5.5);
    @(posedge clk);
    #10 rst_n = 1'b1;
    finish_search(offset_for(5.5), "search after reset");

    // a second calibration after done, without and with a reset
    calibrate(offset_for(20.5), "first calibration");
    model.comparator_offset = offset_for(9.5);
    repeat (HOLD_CYCLES) @(posedge clk);
    if (code !== 20 || done !== 1'b1) fail($sformatf("code %0d moved after done without a reset", code));
    calibrate(offset_for(9.5), "second calibration");

    // clock held low and high in the middle of a search
    start_search(offset_for(17.5), "clock held low");
    finish_search(offset_for(17.5), "clock held low", 2, 1'b0);
    start_search(offset_for(14.5), "clock held high");
    finish_search(offset_for(14.5), "clock held high", 3, 1'b1);

    $display("logic_test: %0d searches", searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
