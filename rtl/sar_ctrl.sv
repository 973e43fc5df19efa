// SAR conversion control

// Keep every output vector between 17 and 32 bits and declared in order. The
// compiled model groups its ports by C type, and the ngspice shim cannot pass
// ports wider than 32 bits.
module sar_ctrl (
    input  logic [19:0] in,
    output logic [29:0] out1,
    output logic [28:0] out0
);

  // Name the inputs
  logic       clk, trk, rst_n, done, idle, tmo1;
  logic [7:1] dec, rdy;

  assign clk   = in[0];
  assign trk   = in[1];
  assign rst_n = in[2];
  assign done  = in[3];
  assign idle  = in[4];
  assign tmo1  = in[5];
  assign dec   = in[12:6];
  assign rdy   = in[19:13];

  // Release reset at a track edge through two flops
  logic [1:0] rst_sync;
  logic       live;

  always_ff @(posedge trk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign live = rst_sync[1];

  // Mark the track phase from the track edge to the rising clk edge
  // Two toggles on opposite edges give a glitch-free level one clock-to-output
  // after each edge, so the result flops capture before the cycle state clears.
  logic track_toggle, rise_toggle, closed, clear;

  always_ff @(posedge trk or negedge live)
    if (!live) track_toggle <= 1'b0;
    else       track_toggle <= ~rise_toggle;

  always_ff @(posedge clk or negedge live)
    if (!live) rise_toggle <= 1'b0;
    else       rise_toggle <= track_toggle;

  assign closed = track_toggle ^ rise_toggle;
  assign clear  = closed | ~live;

  // Note that cycle 1 ended with every comparator decided
  // Once done has been seen, the coarse word is the held dec alone, because the comparators
  // reset right after done and their rdy falls while the register clock is still on its way.
  logic all_decided;

  always_ff @(posedge done or posedge clear)
    if (clear) all_decided <= 1'b0;
    else       all_decided <= 1'b1;

  // Latch the coarse word on done or tmo1
  // After tmo1 the comparator clock stays high until en1 falls, so rdy is still valid here.
  logic       coarse_trigger, coarse_latched;
  logic [7:1] coarse, coarse_data;

  assign coarse_data    = dec | ~(rdy | {7{all_decided | done}});
  assign coarse_trigger = done | tmo1;

  always_ff @(posedge coarse_trigger or posedge clear)
    if (clear) begin
      coarse_latched <= 1'b0;
      coarse         <= '0;
    end else if (!coarse_latched) begin
      coarse_latched <= 1'b1;
      coarse         <= coarse_data;
    end

  // Arm cycle 2 once every comparator has reset after the coarse capture
  // A coarse comparator that decides late, after tmo1, raises done once more before
  // cycle 2 starts, and that done must not latch the fine word.
  logic arm_trigger, armed;

  assign arm_trigger = coarse_latched & idle;

  always_ff @(posedge arm_trigger or posedge clear)
    if (clear) armed <= 1'b0;
    else       armed <= 1'b1;

  // Latch the fine word on done of cycle 2
  logic       fine_latched;
  logic [7:1] fine;

  always_ff @(posedge done or posedge clear)
    if (clear) begin
      fine_latched <= 1'b0;
      fine         <= '0;
    end else if (armed && !fine_latched) begin
      fine_latched <= 1'b1;
      fine         <= dec;
    end

  // Launch cycle 2 from the coarse register
  // en1, c2 and the cycle-2 bits all follow the register output, so the comparator clock
  // cannot end cycle 1 before the word is captured, and the bits never trail c2 by more
  // than the output skew.
  logic en1, c2;

  assign en1 = live & ~coarse_latched;
  assign c2  = coarse_latched & ~fine_latched & ~clear;

  // Force undecided comparators at the track edge
  // The comparator clock stays high until c2 falls after this edge, so rdy is valid.
  // A cycle 2 that never started leaves the fine word at the middle of the segment.
  logic [7:1] coarse_word, fine_word;

  assign coarse_word = coarse_latched ? coarse : (dec | ~rdy);
  assign fine_word   = fine_latched ? fine : (armed ? (dec | ~rdy) : 7'b0001111);

  // Decode by counting ones
  function automatic logic [2:0] ones(input logic [7:1] word);
    ones = '0;
    for (int i = 1; i <= 7; i++) ones = ones + {2'b00, word[i]};
  endfunction

  logic [5:0] result_code;
  logic       result_ok;

  // Register the result at the track edge
  // live rises only at a track edge, so a conversion that ends with live
  // high started from a full track out of reset.
  always_ff @(posedge trk or negedge live)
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
  // Cycle 1 and track: G_i = (i <= k). Cycle 2: G_i = coarse_i, and the units U_1 .. U_k of
  // DAC k, which always switch together, follow the one unit bit.
  logic [6:0] groups[1:7];
  logic       units;

  always_comb
    for (int k = 1; k <= 7; k++)
      for (int i = 1; i <= 7; i++)
        groups[k][i-1] = coarse_latched ? coarse[i] : (i <= k);

  assign units = coarse_latched;

  // Pack the outputs
  assign out1 = {groups[7], groups[6], groups[5], groups[4], c2, en1};
  assign out0 = {groups[3], groups[2], groups[1], units, valid, code};

endmodule
