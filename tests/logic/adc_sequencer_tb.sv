`timescale 1ns / 1ps

module adc_sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam real LSB = 2.0 / 1024.0;
  localparam real VREF = 1.0;
  localparam real SUB_THRESHOLD = 0.25;
  localparam real TIME_LIMIT = 8.0e6;
  localparam int DETAIL_LINES = 20;
  localparam string IDEAL_PARAMETERS = "tests/cases/model_ideal.params";

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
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

  adc_sequencer dut (.*);

  wire [35:0] outputs = {data, data_valid, cmfb_a, cmfb_b, strobe_sub, strobe_flash,
                         sub_input, ota_reset_n, c1_top_sum, c2_top_sum,
                         c34_top_sum, c78_top_sum, c12_top_cmi, c34_top_cmi, c78_top_cmi,
                         track, c2_out, c3_out, c4_out, c8_out,
                         dac, c1_dac, c2_dac, c3_dac, c7_dac};

  real vinp = 0.0;
  real vinn = 0.0;
  real vrefp = 0.0;
  real vrefn = 0.0;
  real vcm = 0.0;
  real ibias = 10.0e-6;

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

  int  failures = 0;
  int  reset_unknowns = 0;
  int  detail_count = 0;
  bit  verbose = 1'b0;
  bit  checking = 1'b0;
  bit  reset_test_done = 1'b0;
  bit  power_up_test_done = 1'b0;

  real vin = 0.0;
  real pending_offset = 0.0;
  bit  pending_bubble = 1'b0;

  int  expected_low_q[$];
  int  expected_high_q[$];
  real sampled_q[$];
  int  conversions_queued = 0;
  int  conversions_checked = 0;

  task automatic fail(input string message);
    failures++;
    if (verbose && detail_count < DETAIL_LINES) begin
      detail_count++;
      $display("error at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // clock
  always #(PERIOD / 2) clk = ~clk;

  always @(vin or vcm) begin
    vinp = vcm + vin / 2.0;
    vinn = vcm - vin / 2.0;
  end

  // sub-ADC thresholds of the next conversion, set once its predecessor's last decision is taken
  // Crossed thresholds present every D = 0 decision as a bubble.
  always @(posedge track)
    if (rst_n === 1'b1) begin
      model.cmp_sub_high = (pending_bubble ? -SUB_THRESHOLD : SUB_THRESHOLD) + pending_offset;
      model.cmp_sub_low = (pending_bubble ? SUB_THRESHOLD : -SUB_THRESHOLD) + pending_offset;
    end

  // expected code, taken at the sampling instant
  function automatic int ideal_code(input real v);
    real position;
    int  code;
    position = v / LSB;
    code = $rtoi($floor(position)) + 512;
    if (code < 0)
      code = 0;
    if (code > 1023)
      code = 1023;
    return code;
  endfunction

  // an input exactly on a transition may give either neighbouring code
  function automatic bit on_transition(input real v);
    real position;
    position = v / LSB;
    return position == $floor(position) && ideal_code(v) > 0 && ideal_code(v) < 1023;
  endfunction

  always @(negedge track)
    if (rst_n === 1'b1) begin
      expected_high_q.push_back(ideal_code(vin));
      expected_low_q.push_back(on_transition(vin) ? ideal_code(vin) - 1 : ideal_code(vin));
      sampled_q.push_back(vin);
    end

  // output checks, in the first half of each clock
  int  clocks_since_valid = 0;
  bit  valid_seen = 1'b0;
  logic last_cmfb_a = 1'b0;
  int  sub_strobes = 0;
  int  flash_strobes = 0;

  always @(posedge strobe_sub)
    if (checking) begin
      sub_strobes++;
      if (clk !== 1'b0)
        fail("strobe_sub rises while clk is high");
    end

  always @(posedge strobe_flash)
    if (checking) begin
      flash_strobes++;
      if (clk !== 1'b0)
        fail("strobe_flash rises while clk is high");
    end

  // registered outputs change only at their own clock edge
  wire [19:0] rising_outputs = {data, data_valid, cmfb_a, cmfb_b, sub_input, ota_reset_n,
                                c1_top_sum, c2_top_sum, c34_top_sum, c78_top_sum, c78_top_cmi};
  wire [10:0] rising_switches = {c2_out, c3_out, c4_out, c8_out, dac, c1_dac, c2_dac, c3_dac, c7_dac};

  always @(rising_outputs or rising_switches)
    if (checking && rst_n === 1'b1 && clk !== 1'b1)
      fail("registered output changes away from a rising edge");

  always @(c12_top_cmi)
    if (checking && rst_n === 1'b1 && clk !== 1'b0)
      fail("c12_top_cmi changes away from a falling edge");

  always @(posedge clk) begin
    #10;
    if (checking && rst_n === 1'b1) begin
      if ($isunknown(outputs))
        fail("unknown output in operation");
      if (strobe_sub !== 1'b0 || strobe_flash !== 1'b0)
        fail("strobe high with clk high");
      if (cmfb_b !== ~cmfb_a)
        fail("cmfb phases not complementary");
      if (cmfb_a !== ~last_cmfb_a)
        fail("cmfb phase did not alternate");
      last_cmfb_a = cmfb_a;
      if (track === 1'b1 && (c12_top_cmi !== 1'b1 || c34_top_cmi !== 1'b1))
        fail("a tracking capacitor has its top plate off vcmi");
      clocks_since_valid++;
      if (data_valid === 1'b1) begin
        if (valid_seen && clocks_since_valid != 10)
          fail($sformatf("data_valid after %0d clocks", clocks_since_valid));
        if (!valid_seen && clocks_since_valid != 11)
          fail($sformatf("first data_valid %0d clocks after reset", clocks_since_valid));
        if (sub_strobes != 8 || flash_strobes != 1)
          fail($sformatf("%0d sub-ADC and %0d flash strobes in a conversion", sub_strobes, flash_strobes));
        valid_seen = 1'b1;
        clocks_since_valid = 0;
        sub_strobes = 0;
        flash_strobes = 0;
        if (expected_low_q.size() == 0) begin
          fail("data_valid without a sampled input");
        end else begin
          int  low_code;
          int  high_code;
          real sampled;
          low_code = expected_low_q.pop_front();
          high_code = expected_high_q.pop_front();
          sampled = sampled_q.pop_front();
          conversions_checked++;
          if ($isunknown(data) || data < low_code || data > high_code)
            fail($sformatf("input %0.6f V gave code %0d, expected %0d", sampled, data, high_code));
        end
      end
    end
  end

  // phase a in the even slots, so slot 0 of every conversion starts it
  always @(negedge track)
    if (checking && rst_n === 1'b1 && (cmfb_a !== 1'b1 || cmfb_b !== 1'b0))
      fail("cmfb not in phase a at the sampling instant");

  // stimulus
  task automatic next_input(input real v, input real offset, input bit bubble);
    @(negedge track);
    #(2 * PERIOD);
    vin = v;
    pending_offset = offset;
    pending_bubble = bubble;
    conversions_queued++;
  endtask

  task automatic drain();
    while (conversions_checked < conversions_queued && $realtime < TIME_LIMIT)
      @(posedge clk);
  endtask

  function automatic real centre(input int code);
    return (code - 512 + 0.5) * LSB;
  endfunction

  function automatic int count_unknown(input logic [35:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 36; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  // safe state of every output while rst_n is low (cmfb phase b), and slot 0a (phase a), in the
  // order of outputs
  function automatic logic [35:0] safe_outputs(input logic phase_a);
    return {10'd0, 1'b0, phase_a, ~phase_a, 2'b00, 1'b1, 1'b0, 4'b1110, 3'b110, 1'b1, 4'b0000, 3'b000, 4'b0000};
  endfunction

  // slot 0b: top plates and track open, sub-ADC strobe
  function automatic logic [35:0] sampled_outputs();
    return {10'd0, 1'b0, 1'b1, 1'b0, 2'b10, 1'b1, 1'b0, 4'b1110, 3'b000, 1'b0, 4'b0000, 3'b000, 4'b0000};
  endfunction

  task automatic check_reset_sample(input logic [35:0] value, input logic [35:0] expected, input string where);
    reset_unknowns += count_unknown(value);
    if (value !== expected)
      fail($sformatf("%s: outputs %b, expected %b", where, value, expected));
  endtask

  // main sequence
  int  seed = 31415;
  int  random_code;
  real fraction;

  initial begin
    int errors;
    verbose = $test$plusargs("verbose");
    model.read_parameters(IDEAL_PARAMETERS, errors);
    if (errors > 0) begin
      fail("model parameters not read");
      finish_run();
    end
    vrefp = model.applied_vrefp;
    vrefn = model.applied_vrefn;
    vcm = model.applied_vcm;

    #5 rst_n = 1'b0;
    vin = centre(512);
    #(3 * PERIOD);
    @(negedge clk);
    #20;
    rst_n = 1'b1;
    checking = 1'b1;
    conversions_queued = 1;

    // DC input, one result every 10 clocks
    for (int i = 0; i < 20; i++)
      next_input(centre(512), 0.0, 1'b0);

    // ends, zero and the +/-250 mV decision boundaries
    next_input(-VREF, 0.0, 1'b0);
    next_input(VREF, 0.0, 1'b0);
    next_input(0.0, 0.0, 1'b0);
    next_input(SUB_THRESHOLD, 0.0, 1'b0);
    next_input(-SUB_THRESHOLD, 0.0, 1'b0);

    // both first decisions next to each boundary, moved by a sub-ADC offset
    for (int sign = -1; sign <= 1; sign += 2) begin
      next_input(centre(640), 0.2 * sign, 1'b0);
      next_input(centre(639), 0.2 * sign, 1'b0);
      next_input(centre(384), 0.2 * sign, 1'b0);
      next_input(centre(383), 0.2 * sign, 1'b0);
    end

    // every code centre, which includes every major transition
    for (int code = 0; code < 1024; code++)
      next_input(centre(code), 0.0, 1'b0);

    // saturation
    next_input(1.2, 0.0, 1'b0);
    next_input(-1.2, 0.0, 1'b0);
    next_input(2.0, 0.0, 1'b0);
    next_input(-2.0, 0.0, 1'b0);

    // random inputs, kept 2 % of an LSB away from the transitions
    for (int i = 0; i < 300; i++) begin
      random_code = ($random(seed) & 32'h7fffffff) % 1024;
      fraction = 0.02 + 0.96 * (($random(seed) & 32'h7fffffff) % 1000000) / 1.0e6;
      next_input((random_code - 512 + fraction) * LSB, 0.0, 1'b0);
    end

    // sub-ADC offsets of +200 mV and -200 mV are absorbed by the redundancy
    for (int code = 0; code < 1024; code++)
      next_input(centre(code), 0.2, 1'b0);
    for (int code = 0; code < 1024; code += 3)
      next_input(centre(code), -0.2, 1'b0);

    // every D = 0 decision presented as a bubble
    for (int code = 0; code < 1024; code += 7)
      next_input(centre(code), 0.0, 1'b1);

    drain();
    run_reset_test();

    // conversions after the reset
    for (int i = 0; i < 3; i++)
      next_input(centre(100 + 400 * i), 0.0, 1'b0);
    drain();
    @(posedge clk);
    #20;
    finish_run();
  end

  // reset asserted in slot 3 with clk high, held for three clocks, released with clk low
  task automatic run_reset_test();
    @(negedge track);
    repeat (3) @(posedge clk);
    #30;
    rst_n = 1'b0;
    #1;
    check_reset_sample(outputs, safe_outputs(1'b0), "asynchronous reset");
    expected_low_q.delete();
    expected_high_q.delete();
    sampled_q.delete();
    conversions_checked = 0;
    conversions_queued = 0;
    repeat (3) begin
      @(negedge clk);
      #10;
      check_reset_sample(outputs, safe_outputs(1'b0), "reset, clk low");
      @(posedge clk);
      #10;
      check_reset_sample(outputs, safe_outputs(1'b0), "reset, clk high");
    end
    @(negedge clk);
    #20;
    vin = centre(700);
    pending_offset = 0.0;
    pending_bubble = 1'b0;
    model.cmp_sub_high = SUB_THRESHOLD;
    model.cmp_sub_low = -SUB_THRESHOLD;
    valid_seen = 1'b0;
    last_cmfb_a = 1'b0;
    clocks_since_valid = 0;
    sub_strobes = 0;
    flash_strobes = 0;
    rst_n = 1'b1;
    conversions_queued = 1;
    @(posedge clk);
    #10;
    check_reset_sample(outputs, safe_outputs(1'b1), "slot 0a after release");
    @(negedge clk);
    #10;
    check_reset_sample(outputs, sampled_outputs(), "slot 0b after release");
    reset_test_done = 1'b1;
  endtask

  // power-up reset of a second instance, registers unknown until reset
  logic       power_clk = 1'b0;
  logic       power_rst_n = 1'b1;
  logic [9:0] power_data;
  logic       power_data_valid;
  logic       power_cmfb_a;
  logic       power_cmfb_b;
  logic       power_strobe_sub;
  logic       power_strobe_flash;
  logic       power_sub_input;
  logic       power_ota_reset_n;
  logic       power_c1_top_sum;
  logic       power_c2_top_sum;
  logic       power_c34_top_sum;
  logic       power_c78_top_sum;
  logic       power_c12_top_cmi;
  logic       power_c34_top_cmi;
  logic       power_c78_top_cmi;
  logic       power_track;
  logic       power_c2_out;
  logic       power_c3_out;
  logic       power_c4_out;
  logic       power_c8_out;
  logic [2:0] power_dac;
  logic       power_c1_dac;
  logic       power_c2_dac;
  logic       power_c3_dac;
  logic       power_c7_dac;

  adc_sequencer power_dut (
      .clk         (power_clk),
      .rst_n       (power_rst_n),
      .sub_high    (1'b0),
      .sub_low     (1'b1),
      .flash_high  (1'b0),
      .flash_mid   (1'b1),
      .flash_low   (1'b1),
      .data        (power_data),
      .data_valid  (power_data_valid),
      .cmfb_a      (power_cmfb_a),
      .cmfb_b      (power_cmfb_b),
      .strobe_sub  (power_strobe_sub),
      .strobe_flash(power_strobe_flash),
      .sub_input   (power_sub_input),
      .ota_reset_n (power_ota_reset_n),
      .c1_top_sum  (power_c1_top_sum),
      .c2_top_sum  (power_c2_top_sum),
      .c34_top_sum (power_c34_top_sum),
      .c78_top_sum (power_c78_top_sum),
      .c12_top_cmi (power_c12_top_cmi),
      .c34_top_cmi (power_c34_top_cmi),
      .c78_top_cmi (power_c78_top_cmi),
      .track       (power_track),
      .c2_out      (power_c2_out),
      .c3_out      (power_c3_out),
      .c4_out      (power_c4_out),
      .c8_out      (power_c8_out),
      .dac         (power_dac),
      .c1_dac      (power_c1_dac),
      .c2_dac      (power_c2_dac),
      .c3_dac      (power_c3_dac),
      .c7_dac      (power_c7_dac)
  );

  wire [35:0] power_outputs = {power_data, power_data_valid, power_cmfb_a, power_cmfb_b,
                               power_strobe_sub, power_strobe_flash, power_sub_input,
                               power_ota_reset_n, power_c1_top_sum,
                               power_c2_top_sum, power_c34_top_sum, power_c78_top_sum,
                               power_c12_top_cmi, power_c34_top_cmi, power_c78_top_cmi,
                               power_track, power_c2_out, power_c3_out, power_c4_out,
                               power_c8_out, power_dac, power_c1_dac, power_c2_dac,
                               power_c3_dac, power_c7_dac};

  // reset asserted before the first clock edge, so only the asynchronous path can clear
  bit power_clock_on = 1'b0;

  always #(PERIOD / 2)
    if (power_clock_on)
      power_clk = ~power_clk;

  initial begin
    #2 power_rst_n = 1'b0;
    #1;
    check_reset_sample(power_outputs, safe_outputs(1'b0), "power-up reset, no clock");
    power_clock_on = 1'b1;
    repeat (3) begin
      @(posedge power_clk);
      #10;
      check_reset_sample(power_outputs, safe_outputs(1'b0), "power-up reset, clk high");
      @(negedge power_clk);
      #10;
      check_reset_sample(power_outputs, safe_outputs(1'b0), "power-up reset, clk low");
    end
    #10 power_rst_n = 1'b1;
    @(posedge power_clk);
    #10;
    check_reset_sample(power_outputs, safe_outputs(1'b1), "power-up slot 0a");
    @(negedge power_clk);
    #10;
    check_reset_sample(power_outputs, sampled_outputs(), "power-up slot 0b");
    power_up_test_done = 1'b1;
  end

  task automatic finish_run();
    // every switch conflict or strobe of an unbiased or undefined core counts
    failures += model.faults;
    if (conversions_checked < conversions_queued) begin
      fail($sformatf("%0d of %0d conversions checked", conversions_checked, conversions_queued));
      failures += conversions_queued - conversions_checked - 1;
    end
    if (!reset_test_done || !power_up_test_done) begin
      fail("reset test did not complete");
      reset_unknowns++;
    end
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  endtask

  // a run that hangs fails
  initial begin
    #(TIME_LIMIT);
    fail("time limit reached");
    finish_run();
  end

endmodule
