// SAR conversion control

// Keep every output vector between 17 and 32 bits and declared in order. The
// compiled model groups its ports by C type, and the ngspice shim cannot pass
// ports wider than 32 bits.
module sar_ctrl (
    input  logic [18:0] in,
    output logic [29:0] out3,
    output logic [29:0] out2,
    output logic [29:0] out1,
    output logic [23:0] out0
);

  // Name the inputs
  logic       clk, rst_n, done, idle, tmo1;
  logic [7:1] dec, rdy;

  assign clk   = in[0];
  assign rst_n = in[1];
  assign done  = in[2];
  assign idle  = in[3];
  assign tmo1  = in[4];
  assign dec   = in[11:5];
  assign rdy   = in[18:12];

  // Release reset at a falling edge through two flops
  logic [1:0] rst_sync;
  logic       live;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign live = rst_sync[1];

  // Mark the track phase from falling to rising edge
  // Two toggles on opposite edges give a glitch-free level one clock-to-output
  // after each edge, so the result flops capture before the cycle state clears.
  logic fall_toggle, rise_toggle, closed, clear;

  always_ff @(negedge clk or negedge live)
    if (!live) fall_toggle <= 1'b0;
    else       fall_toggle <= ~rise_toggle;

  always_ff @(posedge clk or negedge live)
    if (!live) rise_toggle <= 1'b0;
    else       rise_toggle <= fall_toggle;

  assign closed = fall_toggle ^ rise_toggle;
  assign clear  = closed | ~live;

  // Latch the coarse word on done or tmo1
  logic       coarse_trigger, coarse_latched;
  logic [7:1] coarse, forced;

  assign forced         = dec | ~rdy;
  assign coarse_trigger = done | tmo1;

  always_ff @(posedge coarse_trigger or posedge clear)
    if (clear) begin
      coarse_latched <= 1'b0;
      coarse         <= '0;
    end else if (!coarse_latched) begin
      coarse_latched <= 1'b1;
      coarse         <= forced;
    end

  // Note that some comparator has decided
  // Use the falling edge of idle, not its level at done. When all seven decide together, done
  // can rise a few picoseconds before idle falls. With none decided the comparators are still
  // in evaluation, and c2 must not fire before their reset.
  logic idle_dropped;

  always_ff @(negedge idle or posedge clear)
    if (clear) idle_dropped <= 1'b0;
    else       idle_dropped <= 1'b1;

  // Raise c2 once the comparators are idle, hold it to the falling edge
  logic c2_fire, c2_seen, c2, en1;

  assign c2_fire = coarse_latched & idle_dropped & idle;

  always_ff @(posedge c2_fire or posedge clear)
    if (clear) c2_seen <= 1'b0;
    else       c2_seen <= 1'b1;

  assign c2  = clk & (c2_fire | c2_seen);
  assign en1 = live & ~(coarse_latched | done | tmo1);

  // Latch the fine word on done of cycle 2
  logic       fine_trigger, fine_latched;
  logic [7:1] fine;

  assign fine_trigger = done & c2_seen;

  always_ff @(posedge fine_trigger or posedge clear)
    if (clear) begin
      fine_latched <= 1'b0;
      fine         <= '0;
    end else if (!fine_latched) begin
      fine_latched <= 1'b1;
      fine         <= forced;
    end

  // Force undecided comparators at the falling edge
  // A cycle 2 that never started leaves every fine comparator undecided.
  logic [7:1] coarse_word, fine_word;

  assign coarse_word = coarse_latched ? coarse : forced;
  assign fine_word   = fine_latched ? fine : (c2_seen ? forced : 7'h7f);

  // Decode by counting ones
  function automatic logic [2:0] ones(input logic [7:1] word);
    ones = '0;
    for (int i = 1; i <= 7; i++) ones = ones + {2'b00, word[i]};
  endfunction

  logic [5:0] result_code;
  logic       result_ok;

  // Register the result at the falling edge
  // live rises only at a falling edge, so a conversion that ends with live
  // high started from a full track out of reset.
  always_ff @(negedge clk or negedge live)
    if (!live) begin
      result_code <= '0;
      result_ok   <= 1'b0;
    end else begin
      result_code <= {ones(coarse_word), 3'b000} + {3'b000, ones(fine_word)};
      result_ok   <= 1'b1;
    end

  // Present code and valid at the rising edge
  logic [5:0] code;
  logic       valid;

  always_ff @(posedge clk or negedge live)
    if (!live) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      code  <= result_code;
      valid <= result_ok;
    end

  // Set the DAC bits of each slice
  // Cycle 1 and track: G_i = (i <= k), U = 0. Cycle 2: G_i = coarse_i, U_j = (j <= k).
  logic [14:0] bits[1:7];

  always_comb
    for (int k = 1; k <= 7; k++) begin
      for (int i = 1; i <= 7; i++)
        bits[k][i-1] = coarse_latched ? coarse[i] : (i <= k);
      for (int j = 1; j <= 8; j++)
        bits[k][6+j] = coarse_latched & (j <= k);
    end

  // Pack the outputs
  assign out0 = {bits[1], c2, en1, valid, code};
  assign out1 = {bits[3], bits[2]};
  assign out2 = {bits[5], bits[4]};
  assign out3 = {bits[7], bits[6]};

endmodule
