`timescale 1ns / 1ps

module adc_sequencer_tb;

  localparam real PERIOD = 100.0;
  localparam real LSB = 2.0 / 1024.0;
  localparam real VREF = 1.0;
  localparam real SUB_THRESHOLD = 0.25;
  localparam real FLASH_THRESHOLD = 0.5;
  localparam int NO_FORCE = 99;
  localparam real TIME_LIMIT = 8.0e6;
  localparam int DETAIL_LINES = 20;

  // node numbering of the MDAC model
  localparam int NODES = 20;
  localparam int VCMI = 0;
  localparam int VCM = 1;
  localparam int REFP = 2;
  localparam int REFN = 3;
  localparam int INPUT = 4;
  localparam int SUM = 5;
  localparam int OUT = 6;
  localparam int BUS = 7;
  localparam int TOP = 8;
  localparam int BOTTOM = 14;

  // Every node carries 1e-9 Cu to ground, so that a floating plate has a
  // defined voltage. Its effect on a code is below 1e-5 LSB.
  localparam real PARASITIC = 1.0e-9;
  localparam real PIVOT_LIMIT = 1.0e-13;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sub_high = 1'b0;
  logic       sub_low = 1'b0;
  logic       flash_high = 1'b0;
  logic       flash_mid = 1'b0;
  logic       flash_low = 1'b0;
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

  // track reaches the bottom plates through a delay cell
  logic track_delayed;
  assign #1 track_delayed = track;

  wire [19:0] controls = {ota_reset_n, c1_top_sum, c2_top_sum, c34_top_sum, c78_top_sum,
                          c12_top_cmi, c34_top_cmi, c78_top_cmi, track_delayed,
                          c2_out, c3_out, c4_out, c8_out,
                          dac, c1_dac, c2_dac, c3_dac, c7_dac};

  int  failures = 0;
  int  reset_unknowns = 0;
  int  detail_count = 0;
  bit  verbose = 1'b0;
  bit  checking = 1'b0;
  bit  reset_test_done = 1'b0;
  bit  power_up_test_done = 1'b0;

  real vin = 0.0;
  real pending_offset = 0.0;
  int  pending_force = NO_FORCE;
  bit  pending_bubble = 1'b0;
  real active_offset = 0.0;
  int  active_force = NO_FORCE;
  bit  active_bubble = 1'b0;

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

  // MDAC model
  // Differential quantities only. Capacitors 0..5 are C1, C2, C3, C4, C7, C8
  // in units of Cu, each with a top plate node and a bottom plate node. The
  // OTA is ideal: shorted output while ota_reset_n is low, otherwise a virtual
  // ground at the summing node.
  real voltage [0:NODES-1];
  int  parent [0:NODES-1];
  int  fixed_count [0:NODES-1];
  real fixed_value [0:NODES-1];
  int  unknown_index [0:NODES-1];
  real matrix [0:NODES*NODES-1];
  real rhs [0:NODES-1];
  real solution [0:NODES-1];

  function automatic real capacitance(input int index);
    case (index)
      0: return 4.0;
      1: return 2.0;
      default: return 1.0;
    endcase
  endfunction

  function automatic int root_of(input int node);
    int n;
    n = node;
    while (parent[n] != n)
      n = parent[n];
    return n;
  endfunction

  task automatic connect(input logic closed, input int a, input int b);
    int ra;
    int rb;
    if (closed === 1'b1) begin
      ra = root_of(a);
      rb = root_of(b);
      if (ra != rb)
        parent[ra] = rb;
    end
  endtask

  function automatic int partner(input int node);
    if (node >= BOTTOM)
      return node - BOTTOM + TOP;
    return node - TOP + BOTTOM;
  endfunction

  task automatic solve_mdac();
    int  unknowns;
    int  row;
    int  column;
    int  other;
    int  other_root;
    int  pivot_row;
    bit  amplifier;
    real c;
    real factor;
    real swap;

    // outputs are unknown only before the first reset
    if ($isunknown(controls)) begin
      if (checking)
        fail("unknown switch control");
      return;
    end

    for (int n = 0; n < NODES; n++) begin
      parent[n] = n;
      fixed_count[n] = 0;
      fixed_value[n] = 0.0;
      unknown_index[n] = -1;
    end

    connect(c1_top_sum, TOP + 0, SUM);
    connect(c2_top_sum, TOP + 1, SUM);
    connect(c34_top_sum, TOP + 2, SUM);
    connect(c34_top_sum, TOP + 3, SUM);
    connect(c78_top_sum, TOP + 4, SUM);
    connect(c78_top_sum, TOP + 5, SUM);
    connect(c12_top_cmi, TOP + 0, VCMI);
    connect(c12_top_cmi, TOP + 1, VCMI);
    connect(c34_top_cmi, TOP + 2, VCMI);
    connect(c34_top_cmi, TOP + 3, VCMI);
    connect(c78_top_cmi, TOP + 4, VCMI);
    connect(c78_top_cmi, TOP + 5, VCMI);
    for (int i = 0; i < 4; i++)
      connect(track_delayed, BOTTOM + i, INPUT);
    connect(c2_out, BOTTOM + 1, OUT);
    connect(c3_out, BOTTOM + 2, OUT);
    connect(c4_out, BOTTOM + 3, OUT);
    connect(c78_top_cmi, BOTTOM + 4, OUT);
    connect(c8_out, BOTTOM + 5, OUT);
    connect(dac[2], BUS, REFP);
    connect(dac[1], BUS, VCM);
    connect(dac[0], BUS, REFN);
    connect(c1_dac, BOTTOM + 0, BUS);
    connect(c2_dac, BOTTOM + 1, BUS);
    connect(c3_dac, BOTTOM + 2, BUS);
    connect(c7_dac, BOTTOM + 4, BUS);

    // sources
    for (int n = VCMI; n <= INPUT; n++) begin
      row = root_of(n);
      fixed_count[row]++;
      case (n)
        REFP: fixed_value[row] = VREF;
        REFN: fixed_value[row] = -VREF;
        INPUT: fixed_value[row] = vin;
        default: fixed_value[row] = 0.0;
      endcase
    end
    if (!ota_reset_n) begin
      row = root_of(OUT);
      fixed_count[row]++;
      fixed_value[row] = 0.0;
    end
    amplifier = ota_reset_n;

    for (int n = 0; n < NODES; n++)
      if (fixed_count[n] > 1) begin
        fail("two sources or the OTA output shorted together");
        return;
      end
    if (amplifier && fixed_count[root_of(OUT)] > 0) begin
      fail("OTA output tied to a source");
      return;
    end
    if (amplifier && fixed_count[root_of(SUM)] > 0) begin
      fail("summing node tied to a source while the OTA amplifies");
      return;
    end

    unknowns = 0;
    for (int n = 0; n < NODES; n++) begin
      row = root_of(n);
      if (fixed_count[row] == 0 && unknown_index[row] < 0) begin
        unknown_index[row] = unknowns;
        unknowns++;
      end
    end
    for (int i = 0; i < unknowns * unknowns; i++)
      matrix[i] = 0.0;
    for (int i = 0; i < unknowns; i++)
      rhs[i] = 0.0;

    // charge of each floating group is kept, the OTA sets the summing node to zero
    for (int n = 0; n < NODES; n++) begin
      row = root_of(n);
      if (fixed_count[row] > 0 || (amplifier && row == root_of(OUT)))
        continue;
      row = unknown_index[row];
      matrix[row * unknowns + row] += PARASITIC;
      rhs[row] += PARASITIC * voltage[n];
      if (n >= TOP) begin
        other = partner(n);
        c = capacitance((n >= BOTTOM) ? n - BOTTOM : n - TOP);
        other_root = root_of(other);
        matrix[row * unknowns + row] += c;
        rhs[row] += c * (voltage[n] - voltage[other]);
        if (fixed_count[other_root] > 0)
          rhs[row] += c * fixed_value[other_root];
        else
          matrix[row * unknowns + unknown_index[other_root]] -= c;
      end
    end
    if (amplifier) begin
      row = unknown_index[root_of(OUT)];
      matrix[row * unknowns + unknown_index[root_of(SUM)]] = 1.0;
    end

    // gaussian elimination with partial pivoting
    for (column = 0; column < unknowns; column++) begin
      pivot_row = column;
      for (int r = column + 1; r < unknowns; r++)
        if ((matrix[r * unknowns + column] < 0 ? -matrix[r * unknowns + column] : matrix[r * unknowns + column]) >
            (matrix[pivot_row * unknowns + column] < 0 ? -matrix[pivot_row * unknowns + column] : matrix[pivot_row * unknowns + column]))
          pivot_row = r;
      if ((matrix[pivot_row * unknowns + column] < 0 ? -matrix[pivot_row * unknowns + column] : matrix[pivot_row * unknowns + column]) < PIVOT_LIMIT) begin
        fail("switch network has no defined state (open OTA loop or floating output)");
        return;
      end
      if (pivot_row != column) begin
        for (int k = 0; k < unknowns; k++) begin
          swap = matrix[column * unknowns + k];
          matrix[column * unknowns + k] = matrix[pivot_row * unknowns + k];
          matrix[pivot_row * unknowns + k] = swap;
        end
        swap = rhs[column];
        rhs[column] = rhs[pivot_row];
        rhs[pivot_row] = swap;
      end
      for (int r = column + 1; r < unknowns; r++) begin
        factor = matrix[r * unknowns + column] / matrix[column * unknowns + column];
        for (int k = column; k < unknowns; k++)
          matrix[r * unknowns + k] -= factor * matrix[column * unknowns + k];
        rhs[r] -= factor * rhs[column];
      end
    end
    for (int r = unknowns - 1; r >= 0; r--) begin
      solution[r] = rhs[r];
      for (int k = r + 1; k < unknowns; k++)
        solution[r] -= matrix[r * unknowns + k] * solution[k];
      solution[r] = solution[r] / matrix[r * unknowns + r];
    end

    for (int n = 0; n < NODES; n++) begin
      row = root_of(n);
      voltage[n] = (fixed_count[row] > 0) ? fixed_value[row] : solution[unknown_index[row]];
    end
  endtask

  initial
    for (int n = 0; n < NODES; n++)
      voltage[n] = 0.0;

  // a new input also moves the tracking plates
  always @(controls or vin) begin
    #0.01;
    solve_mdac();
  end

  // sampling instant, the expected code is taken here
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
      active_offset = pending_offset;
      active_force = pending_force;
      active_bubble = pending_bubble;
      expected_high_q.push_back(ideal_code(vin));
      expected_low_q.push_back(on_transition(vin) ? ideal_code(vin) - 1 : ideal_code(vin));
      sampled_q.push_back(vin);
    end

  // sub-ADC, decision 2 ns after the strobe, reset 1 ns after it falls
  always @(posedge strobe_sub) begin : sub_adc
    real level;
    logic high;
    logic low;
    #0.5;
    if (sub_input === 1'b1 && c4_out === 1'b0)
      level = vin;
    else if (sub_input === 1'b0 && c4_out === 1'b1)
      level = voltage[OUT];
    else begin
      fail("sub-ADC input select not one-hot at the strobe");
      level = 0.0;
    end
    high = level > SUB_THRESHOLD + active_offset;
    low = level > -SUB_THRESHOLD + active_offset;
    if (sub_input === 1'b1 && active_force != NO_FORCE) begin
      high = active_force > 0;
      low = active_force >= 0;
    end
    if (active_bubble && !high && low) begin
      high = 1'b1;
      low = 1'b0;
    end
    #1.5;
    sub_high = high;
    sub_low = low;
  end

  always @(negedge strobe_sub) begin
    #1;
    sub_high = 1'b0;
    sub_low = 1'b0;
  end

  // flash
  always @(posedge strobe_flash) begin : flash_adc
    real level;
    #0.5;
    level = voltage[OUT];
    #1.5;
    flash_high = level > FLASH_THRESHOLD;
    flash_mid = level > 0.0;
    flash_low = level > -FLASH_THRESHOLD;
  end

  always @(negedge strobe_flash) begin
    #1;
    flash_high = 1'b0;
    flash_mid = 1'b0;
    flash_low = 1'b0;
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
  task automatic next_input(input real v, input real offset, input int force_d1, input bit bubble);
    @(negedge track);
    #(2 * PERIOD);
    vin = v;
    pending_offset = offset;
    pending_force = force_d1;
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
    verbose = $test$plusargs("verbose");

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
      next_input(centre(512), 0.0, NO_FORCE, 1'b0);

    // ends, zero and the +/-250 mV decision boundaries
    next_input(-VREF, 0.0, NO_FORCE, 1'b0);
    next_input(VREF, 0.0, NO_FORCE, 1'b0);
    next_input(0.0, 0.0, NO_FORCE, 1'b0);
    next_input(SUB_THRESHOLD, 0.0, NO_FORCE, 1'b0);
    next_input(-SUB_THRESHOLD, 0.0, NO_FORCE, 1'b0);
    for (int d = 0; d <= 1; d++) begin
      next_input(centre(640), 0.0, d, 1'b0);
      next_input(centre(639), 0.0, d, 1'b0);
    end
    for (int d = -1; d <= 0; d++) begin
      next_input(centre(384), 0.0, d, 1'b0);
      next_input(centre(383), 0.0, d, 1'b0);
    end

    // every code centre, which includes every major transition
    for (int code = 0; code < 1024; code++)
      next_input(centre(code), 0.0, NO_FORCE, 1'b0);

    // saturation
    next_input(1.2, 0.0, NO_FORCE, 1'b0);
    next_input(-1.2, 0.0, NO_FORCE, 1'b0);
    next_input(2.0, 0.0, NO_FORCE, 1'b0);
    next_input(-2.0, 0.0, NO_FORCE, 1'b0);

    // random inputs, kept 2 % of an LSB away from the transitions
    for (int i = 0; i < 300; i++) begin
      random_code = ($random(seed) & 32'h7fffffff) % 1024;
      fraction = 0.02 + 0.96 * (($random(seed) & 32'h7fffffff) % 1000000) / 1.0e6;
      next_input((random_code - 512 + fraction) * LSB, 0.0, NO_FORCE, 1'b0);
    end

    // sub-ADC offsets of +200 mV and -200 mV are absorbed by the redundancy
    for (int code = 0; code < 1024; code++)
      next_input(centre(code), 0.2, NO_FORCE, 1'b0);
    for (int code = 0; code < 1024; code += 3)
      next_input(centre(code), -0.2, NO_FORCE, 1'b0);

    // every D = 0 decision presented as a bubble
    for (int code = 0; code < 1024; code += 7)
      next_input(centre(code), 0.0, NO_FORCE, 1'b1);

    drain();
    run_reset_test();

    // conversions after the reset
    for (int i = 0; i < 3; i++)
      next_input(centre(100 + 400 * i), 0.0, NO_FORCE, 1'b0);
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
    pending_force = NO_FORCE;
    pending_bubble = 1'b0;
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
