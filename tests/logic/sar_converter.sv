// Behavioural converter around sar_ctrl
`timescale 1ns/1ps

module sar_converter (
    input  logic clk,
    input  logic rst_n,
    output logic [5:0] code,
    output logic valid
);

  // Delays at the slow corners (ns)
  localparam real TRACK_DELAY = 1.0;
  localparam real APERTURE  = 0.45;
  localparam real HELD_RISE = 0.9;
  localparam real HELD_FALL = 0.1;
  localparam real TMO1      = 1.5;
  localparam real CK_BUFFER = 0.1;
  localparam real TSEQ      = 0.45;
  localparam real REPLICA   = 0.35;
  localparam real RESET     = 0.05;
  localparam real NAND      = 0.03;
  localparam real TREE      = 0.07;
  localparam real BITS_SETTLED = 0.3;

  // Input and comparator faults set by the testbench
  real x = 0.0;
  real x_held = 0.0;
  real offset[1:7];
  logic [7:1] stuck1 = '0;
  logic [7:1] stuck2 = '0;
  logic       tmo1_enable = 1'b1;
  real        c2_lead = 0.0;
  int         protocol_errors = 0;
  int         ck_rises = 0;
  int         c2_rises = 0;
  int         last_ck_rises = 0;
  int         last_c2_rises = 0;

  initial
    for (int k = 1; k <= 7; k++) offset[k] = 0.0;

  // Controller
  logic [19:0] in;
  logic [29:0] out1;
  logic [28:0] out0;
  logic trk = 1'b0, done, idle, tmo1;
  logic [7:1] outp, outn, rdy, dec;

  assign in = {rdy, dec, tmo1, idle, done, rst_n, trk, clk};

  sar_ctrl dut (.in(in), .out1(out1), .out0(out0));

  logic en1, c2, units;
  logic [6:0] groups[1:7];

  assign {groups[7], groups[6], groups[5], groups[4], c2, en1} = out1;
  assign {groups[3], groups[2], groups[1], units, valid, code} = out0;

  // Apply the logic delays as transport delays
  // Every output leaves a register, so each takes tseq; c2_lead brings c2 forward.
  logic en1_late = 1'b0, c2_late = 1'b0, units_late = 1'b0;
  logic [6:0] groups_late[1:7];
  real bits_changed[1:7];

  always @(en1) en1_late <= #(TSEQ) en1;
  always @(c2)  c2_late  <= #(TSEQ - c2_lead) c2;
  always @(units) units_late <= #(TSEQ) units;

  for (genvar k = 1; k <= 7; k++) begin : dac
    initial begin
      groups_late[k] = 7'b0;
      bits_changed[k] = 0.0;
    end

    always @(groups[k]) groups_late[k] <= #(TSEQ) groups[k];
    always @(groups_late[k] or units_late) bits_changed[k] = $realtime;
  end

  // Sample the input and run the sampling clock chain
  // trk rises TRACK_DELAY after the falling clk edge and falls at the aperture.
  logic held = 1'b0;

  always @(posedge clk) x_held = x;
  always @(negedge clk) trk <= #(TRACK_DELAY) 1'b1;
  always @(posedge clk) trk <= #(APERTURE) 1'b0;

  always @(posedge clk) held <= #(HELD_RISE) 1'b1;
  always @(posedge trk) held <= #(HELD_FALL) 1'b0;

  always @(posedge held) if (tmo1_enable) tmo1 <= #(TMO1) 1'b1;
  always @(negedge held) tmo1 = 1'b0;
  initial tmo1 = 1'b0;

  // Gate the comparator clock
  // Cycle 1 ends at done and stays ended until held falls; cycle 2 starts once the delayed
  // c2 and idle are high and ends at done, or when c2 falls.
  logic done1 = 1'b0, start2 = 1'b0, done2 = 1'b0, c2_replica = 1'b0, ck = 1'b0;

  always @(c2_late) c2_replica <= #(REPLICA) c2_late;
  always @(posedge done) done1 = 1'b1;
  always @(negedge held) done1 = 1'b0;
  always @(c2_replica or idle or c2_late) begin
    if (!c2_late) start2 = 1'b0;
    else if (c2_replica && idle) start2 = 1'b1;
  end
  always @(posedge done) if (start2) done2 = 1'b1;
  always @(negedge c2_late) done2 = 1'b0;

  always @(held or en1_late or done or done1 or c2_late or start2 or done2)
    ck <= #(CK_BUFFER) (held & en1_late & ~done & ~done1) | (c2_late & start2 & ~done2 & ~done);

  // Threshold of one DAC in LSB from its bits
  function automatic real threshold(input int k, input logic [6:0] word, input logic unit_bit);
    int weight;
    weight = unit_bit ? k : 0;
    for (int i = 0; i <= 6; i++) weight += 8 * word[i];
    return real'(weight - 32);
  endfunction

  // Expected group bits of DAC k in each cycle
  function automatic logic [6:0] expected_bits(input int k, input logic cycle2, input logic [7:1] coarse);
    logic [6:0] word;
    for (int i = 1; i <= 7; i++) word[i-1] = cycle2 ? coarse[i] : (i <= k);
    return word;
  endfunction

  // Record the coarse word as the logic should latch it
  logic [7:1] coarse_seen;

  always @(posedge clk) coarse_seen = '0;
  always @(negedge en1) if (clk) coarse_seen = dec | ~(rdy | {7{done}});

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
      if (cycle2 !== units_late) begin
        $display("%0t ns: unit bit %b in cycle %0d", $realtime, units_late, cycle2 + 1);
        protocol_errors++;
      end
      if ($realtime - bits_changed[k] < BITS_SETTLED) begin
        $display("%0t ns: DAC %0d bits changed %0.3f ns before ck", $realtime, k, $realtime - bits_changed[k]);
        protocol_errors++;
      end
      if (groups_late[k] !== expected_bits(k, cycle2, coarse_seen)) begin
        $display("%0t ns: DAC %0d bits %b in cycle %0d", $realtime, k, groups_late[k], cycle2 + 1);
        protocol_errors++;
      end
      above = x_held > threshold(k, groups_late[k], units_late) + offset[k];
      delay = 0.1 + 0.04 * $ln(1.0 / ((x_held - threshold(k, groups_late[k], units_late) - offset[k]) ** 2 + 1e-12)) / 2.0;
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

    // Hold the decision through reset
    initial dec[k] = 1'b0;
    always @(negedge outn[k]) dec[k] = 1'b1;
    always @(negedge outp[k]) dec[k] = 1'b0;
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
        if (groups[k] !== expected_bits(k, 1'b0, '0) || units !== 1'b0) begin
          $display("%0t ns: DAC %0d bits %b %b not preset at the rising edge", $realtime, k, groups[k], units);
          protocol_errors++;
        end
    end
  end

  always @(posedge ck) begin
    ck_rises++;
    if (trk || ck_rises > 2) begin
      $display("%0t ns: ck pulse %0d with trk %b", $realtime, ck_rises, trk);
      protocol_errors++;
    end
  end

  always @(posedge c2) begin
    c2_rises++;
    if (trk) begin
      $display("%0t ns: c2 rose in track", $realtime);
      protocol_errors++;
    end
  end

endmodule
