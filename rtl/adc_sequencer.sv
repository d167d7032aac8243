module adc_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sub_high,
    input  logic       sub_low,
    input  logic       flash_high,
    input  logic       flash_mid,
    input  logic       flash_low,
    output logic [9:0] data,
    output logic       data_valid,
    output logic       cmfb_a,
    output logic       cmfb_b,
    output logic       strobe_sub,
    output logic       strobe_flash,
    output logic       sub_input,
    output logic       ota_reset_n,
    output logic       c1_top_sum,
    output logic       c2_top_sum,
    output logic       c34_top_sum,
    output logic       c78_top_sum,
    output logic       c12_top_cmi,
    output logic       c34_top_cmi,
    output logic       c78_top_cmi,
    output logic       track,
    output logic       c2_out,
    output logic       c3_out,
    output logic       c4_out,
    output logic       c8_out,
    output logic [2:0] dac,
    output logic       c1_dac,
    output logic       c2_dac,
    output logic       c3_dac,
    output logic       c7_dac
);

  localparam logic [3:0] IDLE = 4'd15;

  logic [3:0] slot;
  logic [3:0] next_slot;
  logic [9:0] entering;
  logic [2:0] decision_dac;
  logic [7:0] high_bits;
  logic [7:0] low_bits;
  logic [9:0] code;
  logic       sub_enable;
  logic       flash_enable;
  logic       strobe_sub_rise;
  logic       strobe_sub_fall;
  logic       strobe_flash_rise;
  logic       strobe_flash_fall;
  logic       c34_top_cmi_rise;
  logic       c34_top_cmi_fall;
  logic       track_rise;
  logic       track_fall;

  // slot sequence, reset parks the counter at IDLE so the first edge starts slot 0
  assign next_slot = (slot >= 4'd9) ? 4'd0 : slot + 4'd1;
  assign entering  = 10'd1 << next_slot;

  // sub-ADC decision, one-hot {vrefp, vcm, vrefn}
  // a bubble (sub_high without sub_low) is taken as D = 0
  always_comb begin
    if (sub_high && sub_low)
      decision_dac = 3'b100;
    else if (!sub_high && !sub_low)
      decision_dac = 3'b001;
    else
      decision_dac = 3'b010;
  end

  // digital error correction
  // with t(k) = D(k) + 1 = sub_high + sub_low and F the flash count,
  // 512 + sum D(k) 2^(9-k) + F - 2 = sum t(k) 2^(9-k) + F, which spans exactly
  // 0 to 1023, so the sum is its own saturated result
  assign code = {1'b0, high_bits, 1'b0} + {1'b0, low_bits, 1'b0}
              + {9'd0, flash_high} + {9'd0, flash_mid} + {9'd0, flash_low};

  // switch phases, registered at the edge that starts their slot
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot         <= IDLE;
      c1_top_sum   <= 1'b1;
      c2_top_sum   <= 1'b1;
      c34_top_sum  <= 1'b1;
      c78_top_sum  <= 1'b0;
      c78_top_cmi  <= 1'b0;
      c2_out       <= 1'b0;
      c3_out       <= 1'b0;
      c4_out       <= 1'b0;
      c8_out       <= 1'b0;
      ota_reset_n  <= 1'b0;
      sub_input    <= 1'b1;
      sub_enable   <= 1'b0;
      flash_enable <= 1'b0;
    end else begin
      slot         <= next_slot;
      c1_top_sum   <= |entering[1:0];
      c2_top_sum   <= |entering[2:0];
      c34_top_sum  <= |entering[3:0] | entering[5] | entering[7];
      c78_top_sum  <= entering[4] | entering[6] | |entering[9:8];
      c78_top_cmi  <= entering[3] | entering[5] | entering[7];
      c2_out       <= entering[1];
      c3_out       <= |entering[2:1] | entering[4] | entering[6];
      c4_out       <= |entering[7:1];
      c8_out       <= |entering[9:3];
      ota_reset_n  <= !entering[0];
      sub_input    <= entering[0] | |entering[9:8];
      sub_enable   <= |entering[7:0];
      flash_enable <= entering[9];
    end
  end

  // cmfb phases, one per clock
  // Each phase lasts a whole slot, so both come from rising-edge registers, change only at slot
  // edges and keep clear of the mid-slot strobes. Ten slots keep phase a in the even slots of
  // every conversion. Reset parks them in phase b, where the switched capacitors hold vcm - vbn.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmfb_a <= 1'b0;
      cmfb_b <= 1'b1;
    end else begin
      cmfb_a <= ~cmfb_a;
      cmfb_b <= cmfb_a;
    end
  end

  // top plates of C1 and C2 to vcmi
  // C1 and C2 are idle from slot 3, so their top plates close to vcmi at the falling edge in
  // slot 7 and the register needs no rising-edge partner. Their tracking still starts at slot 8,
  // when track closes the bottom plates.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      c12_top_cmi <= 1'b1;
    else
      c12_top_cmi <= slot >= 4'd7;
  end

  // double-edge outputs
  // The strobes rise at the falling edge and fall at the next rising one, and c34_top_cmi and
  // track close at a rising edge and open at the sampling instant, which no single-edge flop can
  // follow. Each of these outputs is the XOR of a rising-edge and a falling-edge flop, and each edge
  // loads its own flop with the new output value XOR the other flop. Only one flop changes at an
  // edge, half a clock after the other, so the XOR cannot glitch and both paths are timed to the
  // output window like any other register output.

  // rising-edge halves
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_sub_rise   <= 1'b0;
      strobe_flash_rise <= 1'b0;
      c34_top_cmi_rise  <= 1'b1;
      track_rise        <= 1'b1;
    end else begin
      strobe_sub_rise   <= strobe_sub_fall;
      strobe_flash_rise <= strobe_flash_fall;
      c34_top_cmi_rise  <= c34_top_cmi_fall ^ (entering[0] | entering[4] | entering[6] | |entering[9:8]);
      track_rise        <= track_fall ^ (entering[0] | |entering[9:8]);
    end
  end

  // falling-edge halves, with the sampling instant in slot 0 and the strobes at every mid-slot
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strobe_sub_fall   <= 1'b0;
      strobe_flash_fall <= 1'b0;
      c34_top_cmi_fall  <= 1'b0;
      track_fall        <= 1'b0;
    end else begin
      strobe_sub_fall   <= strobe_sub_rise ^ sub_enable;
      strobe_flash_fall <= strobe_flash_rise ^ flash_enable;
      c34_top_cmi_fall  <= c34_top_cmi_rise ^ (c34_top_cmi && slot != 4'd0);
      track_fall        <= track_rise ^ (track && slot != 4'd0);
    end
  end

  assign strobe_sub   = strobe_sub_rise ^ strobe_sub_fall;
  assign strobe_flash = strobe_flash_rise ^ strobe_flash_fall;
  assign c34_top_cmi  = c34_top_cmi_rise ^ c34_top_cmi_fall;
  assign track        = track_rise ^ track_fall;

  // decisions and the DAC bus, taken at the edge after each strobe
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac       <= 3'b000;
      c1_dac    <= 1'b0;
      c2_dac    <= 1'b0;
      c3_dac    <= 1'b0;
      c7_dac    <= 1'b0;
      high_bits <= 8'd0;
      low_bits  <= 8'd0;
    end else begin
      // D(8) stays on the bus through slot 9 for the flash
      if (|entering[8:1])
        dac <= decision_dac;
      else if (!entering[9])
        dac <= 3'b000;

      c1_dac <= entering[1];
      c2_dac <= entering[2];
      c3_dac <= entering[3] | entering[5] | entering[7];
      c7_dac <= entering[4] | entering[6] | |entering[9:8];

      if (|entering[8:1]) begin
        high_bits <= {high_bits[6:0], sub_high};
        low_bits  <= {low_bits[6:0], sub_low};
      end
    end
  end

  // output register, loaded at the edge that ends slot 9
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      data       <= 10'd0;
      data_valid <= 1'b0;
    end else begin
      data_valid <= slot == 4'd9;
      if (slot == 4'd9)
        data <= code;
    end
  end

endmodule
