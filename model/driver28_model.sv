// Real-number model of driver28: the bias DAC, both mirrors and the replica, the sense and
// reference drops, the StrongARM and the RTL calibration_sar, and the 28 GHz gain that the
// calibrated code gives. Every block is one module with named parameters. The parameters are
// read at time zero from the file given by +params=PATH, one "name value" line each.

`timescale 1ns / 1ps

// Iu (N0 + code) in each array, plus the half-unit cell while compare_enable is low. The unit
// is a copy of iref, so it is given as its ratio to iref.
module driver28_model_dac (
    input  logic [4:0] code,
    input  logic       compare_enable,
    input  real        iref,
    input  real        unit_ratio,
    input  real        base_units,
    input  real        half_cell,
    input  real        array_ratio,
    output real        current_x1,
    output real        current_x2
);

  real units;

  assign units = base_units + real'(code) + (compare_enable ? 0.0 : half_cell);
  assign current_x2 = unit_ratio * iref * units;
  assign current_x1 = array_ratio * current_x2;

endmodule

// The ratio is output current over the reference node current, so the base currents that the
// reference node supplies to both sides are inside it.
module driver28_model_mirror (
    input  real reference_current,
    input  real ratio,
    output real output_current
);

  assign output_current = ratio * reference_current;

endmodule

module driver28_model_drop (
    input  real current,
    input  real resistance,
    output real drop
);

  assign drop = current * resistance;

endmodule

// StrongARM with its SR latch. The offset is referred to the input as V(sense) - V(ref) at the
// threshold. The decision is taken on the rising clock edge and held while the clock is gated.
module driver28_model_comparator (
    input  logic clk,
    input  logic enable,
    input  real  replica_drop,
    input  real  reference_drop,
    input  real  offset,
    output logic replica_high
);

  initial replica_high = 1'b0;

  always @(posedge clk)
    if (enable) replica_high <= (reference_drop - replica_drop) < offset;

endmodule

// 28 GHz gain of one stage from its bases to its collectors, against its own bias current. The
// slope also carries what the current does to the transformers around the stage.
module driver28_model_stage (
    input  real current,
    input  real nominal_current,
    input  real gain_at_nominal_db,
    input  real slope_db_per_decade,
    output real gain_db
);

  assign gain_db = (current > 0.0 && nominal_current > 0.0)
      ? gain_at_nominal_db + slope_db_per_decade * $log10(current / nominal_current) : -200.0;

endmodule

module driver28_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        iref,
    output logic [4:0] code,
    output logic       compare_enable,
    output logic       replica_high,
    output logic       done,
    output real        gain_db,
    output real        replica_drop,
    output real        reference_drop
);

  // parameters, from the file
  real dac_unit_ratio;
  real dac_base_units;
  real dac_half_cell;
  real dac_array_ratio;
  real mirror1_ratio;
  real mirror2_ratio;
  real replica_ratio;
  real sense_resistance;
  real copy_ratio;
  real reference_resistance;
  real comparator_offset;
  real transformer1_gain_db;
  real transformer2_gain_db;
  real transformer3_gain_db;
  real stage1_nominal_current;
  real stage1_gain_db;
  real stage1_slope_db_per_decade;
  real stage2_nominal_current;
  real stage2_gain_db;
  real stage2_slope_db_per_decade;

  // signals
  real current_x1;
  real current_x2;
  real stage1_current;
  real stage2_current;
  real replica_current;
  real stage1_gain;
  real stage2_gain;
  real reference_current;

  string params_path;
  string name;
  real value;
  integer file;
  integer count;
  integer index;
  logic [19:0] loaded;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) begin
      $display("model error: no +params=PATH given");
      $fatal(1);
    end
    file = $fopen(params_path, "r");
    if (file == 0) begin
      $display("model error: cannot open %s", params_path);
      $fatal(1);
    end

    // name value lines; a line starting with # is a comment
    loaded = '0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", name);
      if (count != 1) break;
      if (name.substr(0, 0) == "#") begin
        while (!$feof(file) && $fgetc(file) != "\n");
        continue;
      end
      count = $fscanf(file, "%f", value);
      if (count != 1) begin
        $display("model error: %s has no number in %s", name, params_path);
        $fatal(1);
      end
      if (name == "dac_unit_ratio") begin
        dac_unit_ratio = value;
        index = 0;
      end else if (name == "dac_base_units") begin
        dac_base_units = value;
        index = 1;
      end else if (name == "dac_half_cell") begin
        dac_half_cell = value;
        index = 2;
      end else if (name == "dac_array_ratio") begin
        dac_array_ratio = value;
        index = 3;
      end else if (name == "mirror1_ratio") begin
        mirror1_ratio = value;
        index = 4;
      end else if (name == "mirror2_ratio") begin
        mirror2_ratio = value;
        index = 5;
      end else if (name == "replica_ratio") begin
        replica_ratio = value;
        index = 6;
      end else if (name == "sense_resistance") begin
        sense_resistance = value;
        index = 7;
      end else if (name == "reference_resistance") begin
        reference_resistance = value;
        index = 8;
      end else if (name == "comparator_offset") begin
        comparator_offset = value;
        index = 9;
      end else if (name == "transformer1_gain_db") begin
        transformer1_gain_db = value;
        index = 10;
      end else if (name == "transformer2_gain_db") begin
        transformer2_gain_db = value;
        index = 11;
      end else if (name == "transformer3_gain_db") begin
        transformer3_gain_db = value;
        index = 12;
      end else if (name == "stage1_nominal_current") begin
        stage1_nominal_current = value;
        index = 13;
      end else if (name == "stage1_gain_db") begin
        stage1_gain_db = value;
        index = 14;
      end else if (name == "stage1_slope_db_per_decade") begin
        stage1_slope_db_per_decade = value;
        index = 15;
      end else if (name == "stage2_nominal_current") begin
        stage2_nominal_current = value;
        index = 16;
      end else if (name == "stage2_gain_db") begin
        stage2_gain_db = value;
        index = 17;
      end else if (name == "stage2_slope_db_per_decade") begin
        stage2_slope_db_per_decade = value;
        index = 18;
      end else if (name == "copy_ratio") begin
        copy_ratio = value;
        index = 19;
      end else begin
        $display("model error: unknown parameter %s in %s", name, params_path);
        $fatal(1);
      end
      if (loaded[index]) begin
        $display("model error: %s is set twice in %s", name, params_path);
        $fatal(1);
      end
      loaded[index] = 1'b1;
    end
    $fclose(file);

    // Every parameter must be set. A missing one would leave a real at zero and the model
    // would still calibrate to some code.
    if (!(&loaded)) begin
      $display("model error: %0d of 20 parameters in %s", $countones(loaded), params_path);
      $fatal(1);
    end
  end

  // bias
  driver28_model_dac dac (
      .code(code),
      .compare_enable(compare_enable),
      .iref(iref),
      .unit_ratio(dac_unit_ratio),
      .base_units(dac_base_units),
      .half_cell(dac_half_cell),
      .array_ratio(dac_array_ratio),
      .current_x1(current_x1),
      .current_x2(current_x2)
  );

  driver28_model_mirror mirror1 (
      .reference_current(current_x1),
      .ratio(mirror1_ratio),
      .output_current(stage1_current)
  );

  driver28_model_mirror mirror2 (
      .reference_current(current_x2),
      .ratio(mirror2_ratio),
      .output_current(stage2_current)
  );

  driver28_model_mirror replica (
      .reference_current(current_x2),
      .ratio(replica_ratio),
      .output_current(replica_current)
  );

  // comparator inputs
  driver28_model_drop sense (
      .current(replica_current),
      .resistance(sense_resistance),
      .drop(replica_drop)
  );

  // Rref carries the DAC's copy of iref
  assign reference_current = copy_ratio * iref;

  driver28_model_drop reference (
      .current(reference_current),
      .resistance(reference_resistance),
      .drop(reference_drop)
  );

  driver28_model_comparator comparator (
      .clk(clk),
      .enable(compare_enable),
      .replica_drop(replica_drop),
      .reference_drop(reference_drop),
      .offset(comparator_offset),
      .replica_high(replica_high)
  );

  // calibration logic
  calibration_sar sar (
      .clk(clk),
      .rst_n(rst_n),
      .replica_high(replica_high),
      .code(code),
      .compare_enable(compare_enable),
      .done(done)
  );

  // signal path
  driver28_model_stage stage1 (
      .current(stage1_current),
      .nominal_current(stage1_nominal_current),
      .gain_at_nominal_db(stage1_gain_db),
      .slope_db_per_decade(stage1_slope_db_per_decade),
      .gain_db(stage1_gain)
  );

  driver28_model_stage stage2 (
      .current(stage2_current),
      .nominal_current(stage2_nominal_current),
      .gain_at_nominal_db(stage2_gain_db),
      .slope_db_per_decade(stage2_slope_db_per_decade),
      .gain_db(stage2_gain)
  );

  assign gain_db = transformer1_gain_db + stage1_gain + transformer2_gain_db + stage2_gain + transformer3_gain_db;

endmodule
