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
  logic       c34_cmi_slot;
  logic       track_slot;
  logic       sampled;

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
      c34_cmi_slot <= 1'b1;
      c78_top_cmi  <= 1'b0;
      track_slot   <= 1'b1;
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
      c34_cmi_slot <= entering[0] | entering[4] | entering[6] | |entering[9:8];
      c78_top_cmi  <= entering[3] | entering[5] | entering[7];
      track_slot   <= entering[0] | |entering[9:8];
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

  // sampling instant, falling edge in slot 0
  // C1 and C2 are idle from slot 3, so their top plates close to vcmi at the falling edge in
  // slot 7 and the register needs no rising-edge partner. Their tracking still starts at slot 8,
  // when track closes the bottom plates.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled     <= 1'b0;
      c12_top_cmi <= 1'b1;
    end else begin
      sampled     <= slot == 4'd0;
      c12_top_cmi <= slot >= 4'd7;
    end
  end

  // C3 and C4 hold the residue until the end of slot 7 and all four plates must open at the
  // sampling instant, so these two close at a rising edge and open at a falling one. Each is a
  // rising-edge and a falling-edge register ANDed; the two never change together, so the gate
  // output cannot glitch.
  assign c34_top_cmi = c34_cmi_slot & ~sampled;
  assign track       = track_slot & ~sampled;

  // comparator strobes, second half of the slot
  // Over slots 0 to 7 the strobe changes at every clock edge, which no single-edge register can
  // follow, so it stays a gate on the clock. The enables change only while clk is high, so the AND
  // cannot glitch.
  assign strobe_sub   = sub_enable & ~clk;
  assign strobe_flash = flash_enable & ~clk;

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
