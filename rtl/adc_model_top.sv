module adc_model_top;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real PERIOD = 100.0;
  localparam real LSB = 2.0 / 1024.0;
  localparam real PI = 3.14159265358979;
  localparam int  LEAD_CONVERSIONS = 2;

  localparam int  STAIRCASE_LEVELS = 16;
  localparam int  SINE_SAMPLES = 4096;
  localparam int  SINE_CYCLES = 2007;
  localparam real SINE_AMPLITUDE = 0.891;
  localparam real SINE_STEP = 5.0;
  localparam int  RAMP_SAMPLES = 1 << 20;
  localparam real RAMP_LOW = -1.0 - 8.0 * LSB;
  localparam real RAMP_HIGH = 1.0 + 8.0 * LSB;

  // a new DC level reaches the input in slot 5 of the conversion before it
  localparam real LEVEL_DELAY = 4.5 * PERIOD;

  logic       clk;
  logic       rst_n = 1'b0;
  real        vinp = 0.0;
  real        vinn = 0.0;
  real        vrefp = 0.0;
  real        vrefn = 0.0;
  real        vcm = 0.0;
  real        ibias = 0.0;
  logic       sub_high;
  logic       sub_low;
  logic       flash_high;
  logic       flash_mid;
  logic       flash_low;
  logic [9:0] data;
  logic       data_valid;
  logic       cmfb_a;
  logic       cmfb_b;
  logic       strobe_sub;
  logic       strobe_flash;
  logic       sub_input;
  logic       ota_reset_n;
  logic       c1_top_sum;
  logic       c2_top_sum;
  logic       c34_top_sum;
  logic       c78_top_sum;
  logic       c12_top_cmi;
  logic       c34_top_cmi;
  logic       c78_top_cmi;
  logic       track;
  logic       c2_out;
  logic       c3_out;
  logic       c4_out;
  logic       c8_out;
  logic [2:0] dac;
  logic       c1_dac;
  logic       c2_dac;
  logic       c3_dac;
  logic       c7_dac;

  adc_sequencer sequencer (.*);

  // c7 samples the output whenever its top plate is on vcmi, as in the converter benches
  adc_model model (
      .vinp, .vinn, .vrefp, .vrefn, .vcm, .ibias,
      .cmfb_a, .cmfb_b, .strobe_sub, .strobe_flash, .sub_input, .ota_reset_n,
      .c1_top_sum, .c2_top_sum, .c34_top_sum, .c78_top_sum,
      .c12_top_cmi, .c34_top_cmi, .c78_top_cmi, .track,
      .c2_out, .c3_out, .c4_out, .c7_out(c78_top_cmi), .c8_out,
      .dacp(dac[2]), .dacz(dac[1]), .dacm(dac[0]),
      .c1_dac, .c2_dac, .c3_dac, .c7_dac,
      .sub_high, .sub_low, .flash_high, .flash_mid, .flash_low
  );

  string record;
  string params_path;
  string out_path;
  int    seed;
  int    errors;
  int    out_file;
  int    measured;
  int    sampled;
  int    converted;
  int    waiting_clocks;
  real   sampled_inputs [$];
  bit    running = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  function automatic real level(input int conversion);
    int index;
    index = (conversion > LEAD_CONVERSIONS) ? conversion - LEAD_CONVERSIONS : 0;
    if (record == "staircase")
      return (64 + 60 * index - 511.5) * LSB;
    return RAMP_LOW + (index + 0.5) * (RAMP_HIGH - RAMP_LOW) / RAMP_SAMPLES;
  endfunction

  task automatic apply(input real differential);
    vinp = vcm + differential / 2.0;
    vinn = vcm - differential / 2.0;
  endtask

  initial begin
    clk = 1'b0;
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "adc_model: no +params=FILE");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "adc_model: no +record=staircase|sine|ramp");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "adc_model: no +out=FILE");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;

    if (record == "staircase")
      measured = STAIRCASE_LEVELS;
    else if (record == "sine")
      measured = SINE_SAMPLES;
    else if (record == "ramp")
      measured = RAMP_SAMPLES;
    else
      $fatal(1, "adc_model: unknown record %s", record);

    model.read_parameters(params_path, errors);
    if (errors > 0)
      $fatal(1, "adc_model: %0d errors in %s", errors, params_path);
    model.seed_noise(seed);

    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "adc_model: cannot write %s", out_path);

    vrefp = model.applied_vrefp;
    vrefn = model.applied_vrefn;
    vcm = model.applied_vcm;
    ibias = 10.0e-6;
    if (record == "sine")
      fork
        sine_source();
      join_none
    else
      apply(level(0));

    sampled = 0;
    converted = 0;
    waiting_clocks = 0;
    #(3 * PERIOD);
    @(negedge clk);
    rst_n = 1'b1;
    running = 1'b1;

    #((measured + LEAD_CONVERSIONS + 2) * 10.0 * PERIOD);
    $fatal(1, "adc_model: the record did not finish");
  end

  // sine, updated on a 5 ns grid that includes every clock edge
  task automatic sine_source();
    forever begin
      apply(SINE_AMPLITUDE * $sin(2.0 * PI * SINE_CYCLES * $realtime / (SINE_SAMPLES * 10.0 * PERIOD)));
      #(SINE_STEP);
    end
  endtask

  // sampling instant
  always @(negedge track)
    if (running) begin
      sampled_inputs.push_back(vinp - vinn);
      sampled++;
      if (record != "sine") begin
        #(LEVEL_DELAY);
        apply(level(sampled));
      end
    end

  // results, read in the low half of the clock
  always @(negedge clk)
    if (running && data_valid) begin
      if (sampled_inputs.size() == 0)
        $fatal(1, "adc_model: data_valid without a sampled input");
      if (converted >= LEAD_CONVERSIONS)
        $fwrite(out_file, "%.9f %0d\n", sampled_inputs[0], data);
      void'(sampled_inputs.pop_front());
      waiting_clocks = 0;
      converted++;
      if (converted == measured + LEAD_CONVERSIONS) begin
        $fclose(out_file);
        if (model.faults > 0)
          $fatal(1, "adc_model: %0d switch or comparator faults", model.faults);
        $finish;
      end
    end

  // every sampled input gets its result, 9.5 clocks after the sampling instant
  always @(posedge clk)
    if (running && sampled_inputs.size() > 0) begin
      waiting_clocks++;
      if (waiting_clocks > 11)
        $fatal(1, "adc_model: conversion %0d without data_valid", converted + 1);
    end

endmodule
