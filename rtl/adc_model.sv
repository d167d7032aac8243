module adc_model (
    input  real  vinp,
    input  real  vinn,
    input  real  vrefp,
    input  real  vrefn,
    input  real  vcm,
    input  real  ibias,
    input  logic cmfb_a,
    input  logic cmfb_b,
    input  logic strobe_sub,
    input  logic strobe_flash,
    input  logic sub_input,
    input  logic ota_reset_n,
    input  logic c1_top_sum,
    input  logic c2_top_sum,
    input  logic c34_top_sum,
    input  logic c78_top_sum,
    input  logic c12_top_cmi,
    input  logic c34_top_cmi,
    input  logic c78_top_cmi,
    input  logic track,
    input  logic c2_out,
    input  logic c3_out,
    input  logic c4_out,
    input  logic c7_out,
    input  logic c8_out,
    input  logic dacp,
    input  logic dacz,
    input  logic dacm,
    input  logic c1_dac,
    input  logic c2_dac,
    input  logic c3_dac,
    input  logic c7_dac,
    output logic sub_high,
    output logic sub_low,
    output logic flash_high,
    output logic flash_mid,
    output logic flash_low
);

  timeunit 1ns;
  timeprecision 1ps;

  // sides and capacitors
  localparam int P = 0;
  localparam int N = 1;
  localparam int C1 = 0;
  localparam int C2 = 1;
  localparam int C3 = 2;
  localparam int C4 = 3;
  localparam int C7 = 4;
  localparam int C8 = 5;
  localparam int CAPACITORS = 6;

  // bottom plate connections
  localparam int FLOATING = 0;
  localparam int INPUT = 1;
  localparam int OUTPUT = 2;
  localparam int DAC = 3;

  localparam int PARAMETERS = 31;
  localparam real NS = 1.0e-9;

  // Every top plate and the summing node are referred to vcmi, so its value cancels from every
  // residue; 1.1 V is the replica's nominal level.
  localparam real VCMI = 1.1;

  // output headroom, 0.9 V to 2.1 V a side
  localparam real OUTPUT_LIMIT = 1.2;

  // a side moves 0.5 V at full scale
  localparam real SIDE_FULL_SCALE = 0.5;

  // below half of the nominal 10 uA the core is taken as unbiased
  localparam real BIAS_MINIMUM = 5.0e-6;

  // parameter set
  real applied_vrefp;
  real applied_vrefn;
  real applied_vcm;
  real capacitance [2][CAPACITORS];
  real sum_parasitic [2];
  real ota_gain;
  real ota_tau_1;
  real ota_tau_3;
  real ota_slew;
  real ota_offset;
  real cmp_sub_high;
  real cmp_sub_low;
  real cmp_flash_high;
  real cmp_flash_mid;
  real cmp_flash_low;
  real sample_tau;
  real sample_dtau;
  real noise_rms;
  real input_offset;

  // state, all zero until the first conversion's slot 0 holds the summing nodes and samples
  real charge [2][CAPACITORS];
  real sum_voltage [2];
  real input_level [2];
  real input_time [2];
  real plate_level [2];
  real noise_sample;
  longint unsigned noise_state;
  real sub_level;
  int  faults;
  bit  loaded;

  // present phase of the network
  bit  phase_known;
  bit  amplifying;
  bit  summing_held;
  bit  on_sum [CAPACITORS];
  bit  on_cmi [CAPACITORS];
  int  bottom [CAPACITORS];
  real sum_offset [2];
  real sum_gain [2];
  real out_start;
  real out_target;
  real phase_start;
  real loop_tau;

  task automatic fault(input string what);
    faults++;
    if (faults <= 10)
      $display("adc_model: %s at %0.3f ns", what, $realtime);
  endtask

  // parameter file
  function automatic string parameter_name(input int index);
    case (index)
      0: return "vrefp";
      1: return "vrefn";
      2: return "vcm";
      3: return "c1p";
      4: return "c1n";
      5: return "c2p";
      6: return "c2n";
      7: return "c3p";
      8: return "c3n";
      9: return "c4p";
      10: return "c4n";
      11: return "c7p";
      12: return "c7n";
      13: return "c8p";
      14: return "c8n";
      15: return "csump";
      16: return "csumn";
      17: return "ota_gain";
      18: return "ota_tau_1";
      19: return "ota_tau_3";
      20: return "ota_slew";
      21: return "ota_offset";
      22: return "cmp_sub_high";
      23: return "cmp_sub_low";
      24: return "cmp_flash_high";
      25: return "cmp_flash_mid";
      26: return "cmp_flash_low";
      27: return "sample_tau";
      28: return "sample_dtau";
      29: return "noise_rms";
      30: return "input_offset";
      default: return "";
    endcase
  endfunction

  task automatic set_parameter(input int index, input real value);
    case (index)
      0: applied_vrefp = value;
      1: applied_vrefn = value;
      2: applied_vcm = value;
      3: capacitance[P][C1] = value;
      4: capacitance[N][C1] = value;
      5: capacitance[P][C2] = value;
      6: capacitance[N][C2] = value;
      7: capacitance[P][C3] = value;
      8: capacitance[N][C3] = value;
      9: capacitance[P][C4] = value;
      10: capacitance[N][C4] = value;
      11: capacitance[P][C7] = value;
      12: capacitance[N][C7] = value;
      13: capacitance[P][C8] = value;
      14: capacitance[N][C8] = value;
      15: sum_parasitic[P] = value;
      16: sum_parasitic[N] = value;
      17: ota_gain = value;
      18: ota_tau_1 = value;
      19: ota_tau_3 = value;
      20: ota_slew = value;
      21: ota_offset = value;
      22: cmp_sub_high = value;
      23: cmp_sub_low = value;
      24: cmp_flash_high = value;
      25: cmp_flash_mid = value;
      26: cmp_flash_low = value;
      27: sample_tau = value;
      28: sample_dtau = value;
      29: noise_rms = value;
      30: input_offset = value;
      default: ;
    endcase
  endtask

  function automatic int parameter_index(input string name);
    for (int index = 0; index < PARAMETERS; index++)
      if (name == parameter_name(index))
        return index;
    return -1;
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // a decimal number with an optional exponent and nothing after it
  function automatic bit is_number(input string text);
    int i;
    bit digits;
    i = 0;
    digits = 1'b0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits = 1'b1;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits = 1'b1;
      end
    end
    if (!digits)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      if (!(i < text.len() && is_digit(text[i])))
        return 1'b0;
      while (i < text.len() && is_digit(text[i]))
        i++;
    end
    return i == text.len();
  endfunction

  // words of a line up to a '#', the first two kept
  task automatic split_line(input string line, output int count, output string first, output string second);
    string word;
    byte   c;
    count = 0;
    first = "";
    second = "";
    word = "";
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : "#";
      if (c == "#" || c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (word.len() > 0) begin
          count++;
          if (count == 1)
            first = word;
          if (count == 2)
            second = word;
        end
        word = "";
      end else
        word = {word, string'(c)};
      if (c == "#")
        break;
    end
  endtask

  task automatic read_parameters(input string path, output int errors);
    int    file;
    int    line_number;
    int    count;
    int    index;
    string line;
    string name;
    string number;
    real   value;
    bit    given [PARAMETERS];

    errors = 0;
    for (int i = 0; i < PARAMETERS; i++)
      given[i] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("adc_model: cannot read %s", path);
      errors = 1;
      return;
    end

    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_line(line, count, name, number);
      if (count == 0)
        continue;
      index = parameter_index(name);
      if (count != 2 || !is_number(number)) begin
        $display("adc_model: %s line %0d is not a name and a number", path, line_number);
        errors++;
      end else if (index < 0) begin
        $display("adc_model: %s line %0d: unknown parameter %s", path, line_number, name);
        errors++;
      end else if (given[index]) begin
        $display("adc_model: %s line %0d: %s given twice", path, line_number, name);
        errors++;
      end else begin
        void'($sscanf(number, "%f", value));
        set_parameter(index, value);
        given[index] = 1'b1;
      end
    end
    $fclose(file);

    for (int i = 0; i < PARAMETERS; i++)
      if (!given[i]) begin
        $display("adc_model: %s has no %s", path, parameter_name(i));
        errors++;
      end
    if (errors == 0)
      check_parameters(errors);
    loaded = errors == 0;
  endtask

  task automatic check_parameters(inout int errors);
    for (int side = 0; side < 2; side++) begin
      for (int cap = 0; cap < CAPACITORS; cap++)
        if (!(capacitance[side][cap] > 0.0)) begin
          $display("adc_model: capacitor %0d of side %0d is not positive", cap, side);
          errors++;
        end
      if (!(sum_parasitic[side] >= 0.0)) begin
        $display("adc_model: a summing-node parasitic is negative");
        errors++;
      end
    end
    if (!(ota_gain > 0.0 && ota_tau_1 > 0.0 && ota_tau_3 > 0.0 && ota_slew > 0.0)) begin
      $display("adc_model: ota_gain, ota_tau_1, ota_tau_3 and ota_slew must be positive");
      errors++;
    end
    if (!(sample_tau >= 0.0 && noise_rms >= 0.0)) begin
      $display("adc_model: sample_tau and noise_rms must not be negative");
      errors++;
    end
    if (!(applied_vrefp > applied_vrefn)) begin
      $display("adc_model: vrefp must be above vrefn");
      errors++;
    end
  endtask

  // noise, splitmix64 and Box-Muller, so that Verilator and Icarus draw the same sequence
  task automatic seed_noise(input int seed);
    noise_state = 64'(unsigned'(seed));
  endtask

  task automatic draw_uniform(output real value);
    longint unsigned z;
    noise_state = noise_state + 64'h9e3779b97f4a7c15;
    z = noise_state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    value = (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endtask

  task automatic draw_gaussian(output real value);
    real first;
    real second;
    draw_uniform(first);
    draw_uniform(second);
    value = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endtask

  function automatic real side_sign(input int side);
    return (side == P) ? 1.0 : -1.0;
  endfunction

  // sampling network
  // Each side tracks through its switch, whose time constant rises with the square of the
  // side's swing, so that the even part of the change appears as HD3 and the odd part, which
  // cancels differentially, is left out. The input is taken as linear between its updates.
  function automatic real switch_tau(input real level);
    real swing;
    real tau;
    swing = (level - vcm) / SIDE_FULL_SCALE;
    tau = sample_tau + sample_dtau * swing * swing;
    return (tau > 0.0) ? tau / NS : 0.0;
  endfunction

  task automatic follow_input(input int side, input real level);
    real elapsed;
    real tau;
    real slope;
    elapsed = $realtime - input_time[side];
    tau = switch_tau(level);
    if (tau == 0.0)
      plate_level[side] = level;
    else if (elapsed > 0.0) begin
      slope = (level - input_level[side]) / elapsed;
      plate_level[side] = level - tau * slope
                        + (plate_level[side] - input_level[side] + tau * slope) * $exp(-elapsed / tau);
    end
    input_level[side] = level;
    input_time[side] = $realtime;
  endtask

  always @(vinp)
    follow_input(P, vinp);

  always @(vinn)
    follow_input(N, vinn);

  // one noise sample a conversion, input-referred
  always @(posedge track)
    if (noise_rms > 0.0) begin
      draw_gaussian(noise_sample);
      noise_sample = noise_rms * noise_sample;
    end

  function automatic real tracked_input(input int side);
    real tau;
    real level;
    tau = switch_tau(input_level[side]);
    level = input_level[side];
    if (tau > 0.0)
      level = level + (plate_level[side] - level) * $exp(-($realtime - input_time[side]) / tau);
    return level + side_sign(side) * (input_offset + noise_sample) / 2.0;
  endfunction

  // amplifier output, differential
  // The step from out_start to out_target slews while the linear response would be faster than
  // ota_slew, then settles with loop_tau.
  function automatic real output_at(input real now);
    real elapsed;
    real step;
    real slew;
    real slewing;
    real direction;
    if (!amplifying)
      return 0.0;
    elapsed = now - phase_start;
    step = out_target - out_start;
    slew = ota_slew * NS;
    direction = (step < 0.0) ? -1.0 : 1.0;
    if (direction * step <= slew * loop_tau)
      return out_target - step * $exp(-elapsed / loop_tau);
    slewing = (direction * step - slew * loop_tau) / slew;
    if (elapsed < slewing)
      return out_start + direction * slew * elapsed;
    return out_target - direction * slew * loop_tau * $exp(-(elapsed - slewing) / loop_tau);
  endfunction

  function automatic real side_output(input int side, input real differential);
    return vcm + side_sign(side) * differential / 2.0;
  endfunction

  function automatic real bus_level(input int side);
    real high;
    real low;
    high = (side == P) ? vrefp : vrefn;
    low = (side == P) ? vrefn : vrefp;
    return dacp ? high : (dacz ? vcm : low);
  endfunction

  function automatic real bottom_level(input int side, input int cap, input real differential);
    case (bottom[cap])
      INPUT: return tracked_input(side);
      OUTPUT: return side_output(side, differential);
      default: return bus_level(side);
    endcase
  endfunction

  // switch network
  task automatic connect_bottom(input int cap, input logic to_input, input logic to_output, input logic to_dac);
    case ({to_input, to_output, to_dac})
      3'b000: bottom[cap] = FLOATING;
      3'b100: bottom[cap] = INPUT;
      3'b010: bottom[cap] = OUTPUT;
      3'b001: bottom[cap] = DAC;
      default: begin
        bottom[cap] = FLOATING;
        fault($sformatf("bottom plate of capacitor %0d on two nets", cap));
      end
    endcase
  endtask

  task automatic decode_network();
    on_sum[C1] = c1_top_sum;
    on_sum[C2] = c2_top_sum;
    on_sum[C3] = c34_top_sum;
    on_sum[C4] = c34_top_sum;
    on_sum[C7] = c78_top_sum;
    on_sum[C8] = c78_top_sum;
    on_cmi[C1] = c12_top_cmi;
    on_cmi[C2] = c12_top_cmi;
    on_cmi[C3] = c34_top_cmi;
    on_cmi[C4] = c34_top_cmi;
    on_cmi[C7] = c78_top_cmi;
    on_cmi[C8] = c78_top_cmi;
    connect_bottom(C1, track, 1'b0, c1_dac);
    connect_bottom(C2, track, c2_out, c2_dac);
    connect_bottom(C3, track, c3_out, c3_dac);
    connect_bottom(C4, track, c4_out, 1'b0);
    connect_bottom(C7, 1'b0, c7_out, c7_dac);
    connect_bottom(C8, 1'b0, c8_out, 1'b0);

    if ((c1_dac || c2_dac || c3_dac || c7_dac) && 32'(dacp) + 32'(dacz) + 32'(dacm) != 1)
      fault("dac bus without exactly one reference");
    if (cmfb_a === cmfb_b)
      fault("cmfb phases overlap");

    amplifying = ota_reset_n;
    summing_held = 1'b0;
    for (int cap = 0; cap < CAPACITORS; cap++)
      if (on_sum[cap] && on_cmi[cap])
        summing_held = 1'b1;
    if (summing_held && amplifying)
      fault("summing node held at vcmi while the amplifier runs");
  endtask

  wire [22:0] network = {cmfb_a, cmfb_b, ota_reset_n, c1_top_sum, c2_top_sum, c34_top_sum,
                         c78_top_sum, c12_top_cmi, c34_top_cmi, c78_top_cmi, track, c2_out, c3_out,
                         c4_out, c7_out, c8_out, dacp, dacz, dacm, c1_dac, c2_dac, c3_dac, c7_dac};

  // charges at the end of a phase
  // A capacitor with both plates driven takes the charge of its plates; one with a floating plate
  // keeps what it had. The summing node follows from its island's charge and the output.
  task automatic end_phase(input real differential);
    real top;
    for (int side = 0; side < 2; side++) begin
      sum_voltage[side] = sum_offset[side] + sum_gain[side] * side_output(side, differential);
      for (int cap = 0; cap < CAPACITORS; cap++)
        if ((on_sum[cap] || on_cmi[cap]) && bottom[cap] != FLOATING) begin
          top = on_cmi[cap] ? VCMI : sum_voltage[side];
          charge[side][cap] = capacitance[side][cap] * (top - bottom_level(side, cap, differential));
        end
    end
  endtask

  // summing node of the new phase, as sum_offset + sum_gain * side output
  task automatic start_phase(input real differential);
    real island;
    real total;
    real feedback;
    real error;
    real beta;
    for (int side = 0; side < 2; side++) begin
      island = sum_parasitic[side] * sum_voltage[side];
      total = sum_parasitic[side];
      feedback = 0.0;
      for (int cap = 0; cap < CAPACITORS; cap++)
        if (on_sum[cap] && bottom[cap] != FLOATING) begin
          island += charge[side][cap];
          total += capacitance[side][cap];
          if (bottom[cap] == OUTPUT)
            feedback += capacitance[side][cap];
          else
            island += capacitance[side][cap] * bottom_level(side, cap, differential);
        end
      if (summing_held) begin
        sum_offset[side] = VCMI;
        sum_gain[side] = 0.0;
      end else if (total > 0.0) begin
        sum_offset[side] = island / total;
        sum_gain[side] = feedback / total;
      end else begin
        sum_offset[side] = sum_voltage[side];
        sum_gain[side] = 0.0;
      end
    end

    // finite gain: out = -ota_gain * (sum_p - sum_n - ota_offset)
    if (amplifying) begin
      error = sum_offset[P] - sum_offset[N] + vcm * (sum_gain[P] - sum_gain[N]) - ota_offset;
      beta = (sum_gain[P] + sum_gain[N]) / 2.0;
      out_target = -ota_gain * error / (1.0 + ota_gain * beta);
      if (out_target > OUTPUT_LIMIT)
        out_target = OUTPUT_LIMIT;
      if (out_target < -OUTPUT_LIMIT)
        out_target = -OUTPUT_LIMIT;
      out_start = differential;
      phase_start = $realtime;
      // slot 1 is the one with C1 on the dac; the lighter loads of slots 2, 8 and 9 take the
      // slower slot 3 figure
      loop_tau = (c1_dac ? ota_tau_1 : ota_tau_3) / NS;
    end
  endtask

  // The controls of one clock edge change over several delta cycles, so the network is solved
  // once, 10 ps after the first of them.
  always @(network) begin
    real differential;
    #0.01;
    if ($isunknown(network) || !loaded)
      phase_known = 1'b0;
    else begin
      differential = output_at($realtime);
      if (phase_known)
        end_phase(differential);
      decode_network();
      start_phase(differential);
      phase_known = 1'b1;
    end
  end

  // comparators, latched at the rising strobe and held by their SR latches
  function automatic bit core_ready();
    return loaded && phase_known && ibias >= BIAS_MINIMUM;
  endfunction

  always @(posedge strobe_sub)
    if (strobe_sub === 1'b1) begin
      if (!core_ready()) begin
        sub_high <= 1'bx;
        sub_low <= 1'bx;
      end else if (sub_input === 1'b1 && c4_out === 1'b1) begin
        fault("sub-ADC multiplexer selects the input and the output");
        sub_high <= 1'bx;
        sub_low <= 1'bx;
      end else begin
        // with neither selected, the multiplexer node keeps its last level
        if (sub_input === 1'b1)
          sub_level = vinp - vinn;
        else if (c4_out === 1'b1)
          sub_level = output_at($realtime);
        sub_high <= sub_level > cmp_sub_high;
        sub_low <= sub_level > cmp_sub_low;
      end
    end

  always @(posedge strobe_flash)
    if (strobe_flash === 1'b1) begin
      if (!core_ready()) begin
        flash_high <= 1'bx;
        flash_mid <= 1'bx;
        flash_low <= 1'bx;
      end else begin
        flash_high <= output_at($realtime) > cmp_flash_high;
        flash_mid <= output_at($realtime) > cmp_flash_mid;
        flash_low <= output_at($realtime) > cmp_flash_low;
      end
    end

endmodule
