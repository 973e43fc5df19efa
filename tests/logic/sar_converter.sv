// Behavioural converter around sar_ctrl
`timescale 1ns/1ps

module sar_converter (
    input  logic clk,
    input  logic rst_n,
    output logic [5:0] code,
    output logic valid
);

  // Delays at the slow corners (ns)
  localparam real HELD_RISE = 0.25;
  localparam real HELD_FALL = 0.15;
  localparam real TMO1      = 1.5;
  localparam real SETTLE    = 0.15;
  localparam real CK_BUFFER = 0.1;
  localparam real TCOMB     = 0.16;
  localparam real TSEQ      = 0.45;
  localparam real RESET     = 0.05;
  localparam real NAND      = 0.03;
  localparam real TREE      = 0.07;
  localparam real BITS_SETTLED = 0.1;

  // Input and comparator faults set by the testbench
  real x = 0.0;
  real x_held = 0.0;
  real offset[1:7];
  logic [7:1] stuck1 = '0;
  logic [7:1] stuck2 = '0;
  logic       tmo1_enable = 1'b1;
  int         protocol_errors = 0;
  int         ck_rises = 0;
  int         c2_rises = 0;
  int         last_ck_rises = 0;
  int         last_c2_rises = 0;

  initial
    for (int k = 1; k <= 7; k++) offset[k] = 0.0;

  // Controller
  logic [18:0] in;
  logic [29:0] out3, out2, out1;
  logic [23:0] out0;
  logic done, idle, tmo1;
  logic [7:1] outp, outn, rdy;

  assign in = {rdy, ~outn, tmo1, idle, done, rst_n, clk};

  sar_ctrl dut (.in(in), .out3(out3), .out2(out2), .out1(out1), .out0(out0));

  logic en1, c2;
  logic [14:0] bits[1:7];

  assign {bits[1], c2, en1, valid, code} = out0;
  assign {bits[3], bits[2]} = out1;
  assign {bits[5], bits[4]} = out2;
  assign {bits[7], bits[6]} = out3;

  // Apply the logic delays as transport delays
  logic en1_late = 1'b0, c2_late = 1'b0;
  logic [14:0] bits_late[1:7];
  real bits_changed[1:7];

  always @(en1) en1_late <= #(TCOMB) en1;
  always @(c2)  c2_late  <= #(TCOMB) c2;

  for (genvar k = 1; k <= 7; k++) begin : dac
    initial begin
      bits_late[k] = 15'b0;
      bits_changed[k] = 0.0;
    end

    always @(bits[k]) bits_late[k] <= #(TSEQ) bits[k];
    always @(bits_late[k]) bits_changed[k] = $realtime;
  end

  // Sample the input and run the sampling clock chain
  logic held = 1'b0, held_delayed = 1'b0, ck = 1'b0;

  always @(posedge clk) x_held = x;

  always @(posedge clk) held <= #(HELD_RISE) 1'b1;
  always @(negedge clk) held <= #(HELD_FALL) 1'b0;

  always @(posedge held) if (tmo1_enable) tmo1 <= #(TMO1) 1'b1;
  always @(negedge held) tmo1 = 1'b0;
  initial tmo1 = 1'b0;

  // Gate the comparator clock
  // The held term falls without delay, so ck cannot restart when en1 rises in track.
  always @(held) held_delayed <= #(SETTLE) held;

  always @(held or held_delayed or en1_late or c2_late)
    ck <= #(CK_BUFFER) (held & held_delayed & en1_late) | c2_late;

  // Threshold of one DAC in LSB from its bits
  function automatic real threshold(input logic [14:0] word);
    int weight;
    weight = 0;
    for (int i = 0; i <= 6; i++)  weight += 8 * word[i];
    for (int i = 7; i <= 14; i++) weight += word[i];
    return real'(weight - 32);
  endfunction

  // Expected bits of DAC k in each cycle
  function automatic logic [14:0] expected_bits(input int k, input logic cycle2, input logic [7:1] coarse);
    logic [14:0] word;
    for (int i = 1; i <= 7; i++) word[i-1] = cycle2 ? coarse[i] : (i <= k);
    for (int j = 1; j <= 8; j++) word[6+j] = cycle2 & (j <= k);
    return word;
  endfunction

  // Record the coarse word as the logic should latch it
  logic [7:1] coarse_seen;

  always @(posedge clk) coarse_seen = '0;
  always @(negedge en1) if (clk) coarse_seen = ~outn | ~rdy;

  // Run the comparators
  for (genvar k = 1; k <= 7; k++) begin : slice
    real deadline;
    real delay;
    logic pending = 1'b0;
    logic above;
    logic cycle2;

    initial begin
      outp[k] = 1'b1;
      outn[k] = 1'b1;
    end

    always @(posedge ck) begin
      cycle2 = c2_late;
      if ($realtime - bits_changed[k] < BITS_SETTLED) begin
        $display("%0t ns: DAC %0d bits changed %0.3f ns before ck", $realtime, k, $realtime - bits_changed[k]);
        protocol_errors++;
      end
      if (bits_late[k] !== expected_bits(k, cycle2, coarse_seen)) begin
        $display("%0t ns: DAC %0d bits %b in cycle %0d", $realtime, k, bits_late[k], cycle2 + 1);
        protocol_errors++;
      end
      above = x_held > threshold(bits_late[k]) + offset[k];
      delay = 0.1 + 0.04 * $ln(1.0 / ((x_held - threshold(bits_late[k]) - offset[k]) ** 2 + 1e-12)) / 2.0;
      if (delay > 0.6) delay = 0.6;
      if (delay < 0.1) delay = 0.1;
      if (!(cycle2 ? stuck2[k] : stuck1[k])) begin
        pending = 1'b1;
        deadline = $realtime + delay;
        fork
          begin
            #(delay);
            if (pending && $realtime >= deadline - 0.0005) begin
              if (above) outn[k] = 1'b0;
              else       outp[k] = 1'b0;
              pending = 1'b0;
            end
          end
        join_none
      end
    end

    always @(negedge ck) begin
      pending = 1'b0;
      #(RESET);
      if (!ck) begin
        outp[k] = 1'b1;
        outn[k] = 1'b1;
      end
    end

    always @(outp[k] or outn[k]) rdy[k] <= #(NAND) ~(outp[k] & outn[k]);
    initial rdy[k] = 1'b0;
  end

  // Ready tree
  initial begin
    done = 1'b0;
    idle = 1'b1;
  end

  always @(rdy) begin
    done <= #(TREE) &rdy;
    idle <= #(TREE) ~|rdy;
  end

  // Check the handshakes
  always @(posedge clk) begin
    last_ck_rises = ck_rises;
    last_c2_rises = c2_rises;
    ck_rises = 0;
    c2_rises = 0;
    if (dut.live) begin
      if (en1 !== 1'b1 || c2 !== 1'b0) begin
        $display("%0t ns: en1 %b c2 %b at the rising edge", $realtime, en1, c2);
        protocol_errors++;
      end
      for (int k = 1; k <= 7; k++)
        if (bits[k] !== expected_bits(k, 1'b0, '0)) begin
          $display("%0t ns: DAC %0d bits %b not preset at the rising edge", $realtime, k, bits[k]);
          protocol_errors++;
        end
    end
  end

  always @(posedge ck) begin
    ck_rises++;
    if (!clk || ck_rises > 2) begin
      $display("%0t ns: ck pulse %0d with clk %b", $realtime, ck_rises, clk);
      protocol_errors++;
    end
  end

  always @(posedge c2) begin
    c2_rises++;
    if (!clk) begin
      $display("%0t ns: c2 rose in track", $realtime);
      protocol_errors++;
    end
  end

endmodule
