// Reset testbench of sar_ctrl
`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 20.0 / 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [5:0] code;
  logic valid;
  int passed = 0;
  int failed = 0;

  sar_converter conv (.clk(clk), .rst_n(rst_n), .code(code), .valid(valid));

  always #(PERIOD / 2.0) clk = ~clk;

  task automatic check(input logic ok, input string message);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0.3f ns: %s", $realtime, message);
    end
  endtask

  function automatic int ideal(input real x);
    int value;
    value = $rtoi($floor(x)) + 32;
    if (value < 0) value = 0;
    if (value > 63) value = 63;
    return value;
  endfunction

  // Watch every output for x and z once reset has been asserted
  logic watching = 1'b0;
  int unknowns = 0;

  always @(conv.out0 or conv.out1 or watching)
    if (watching && (^{conv.out1, conv.out0}) === 1'bx) begin
      if (unknowns < 5)
        $display("%0.3f ns: unknown output %h %h", $realtime, conv.out1, conv.out0);
      unknowns++;
    end

  // Draw a new input in every track
  int seed = 11;

  always @(negedge clk)
    conv.x = $itor($urandom(seed) % 66000) / 1000.0 - 33.0 + 0.0005;

  // Record when each conversion started and what it sampled
  real last_track = 0.0;
  real track_start = 0.0, previous_track_start = 0.0;
  real sampled = 0.0, previous_sampled = 0.0;
  real release_time = 1.0e9;

  always @(posedge conv.trk) last_track = $realtime;

  always @(posedge clk) begin
    previous_track_start = track_start;
    previous_sampled = sampled;
    track_start = last_track;
    sampled = conv.x;
  end

  // Check every code that comes out as valid
  int valid_codes = 0;

  always @(posedge clk) begin
    #0.1;
    if (!rst_n)
      check(valid === 1'b0, "valid high in reset");
    else if (valid === 1'b1) begin
      valid_codes++;
      check(previous_track_start >= release_time,
            $sformatf("valid for a conversion whose track began %0.3f ns, before the release at %0.3f ns",
                      previous_track_start, release_time));
      check(code === ideal(previous_sampled),
            $sformatf("code %0d, ideal %0d", code, ideal(previous_sampled)));
    end
  end

  // Assert reset in a conversion, release it at an edge plus offset
  task automatic release_case(input logic at_rising, input real offset, input string label);
    int codes_before;
    @(posedge clk);
    #1.0;
    rst_n = 1'b0;
    release_time = 1.0e9;
    #0.01;
    check(valid === 1'b0 && code === 6'd0, {label, ": code and valid not cleared at once"});
    repeat (2) @(posedge clk);

    if (at_rising) @(posedge clk);
    else @(negedge clk);
    #(PERIOD + offset);
    rst_n = 1'b1;
    release_time = $realtime;

    codes_before = valid_codes;
    repeat (5) @(posedge clk);
    #0.2;
    check(valid_codes > codes_before, {label, ": no valid code within five clocks"});
    repeat (3) @(posedge clk);
    #0.2;
    $display("%-32s %0d passed, %0d failed so far", label, passed, failed);
  endtask

  initial begin
    // Reset from the start and watch the outputs
    #0.1 rst_n = 1'b0;
    #0.01 watching = 1'b1;
    repeat (3) @(posedge clk);

    // Release near the falling edge and in track
    release_case(1'b0, -0.3, "falling edge - 0.3 ns");
    release_case(1'b0, -0.2, "falling edge - 0.2 ns");
    release_case(1'b0, -0.1, "falling edge - 0.1 ns");
    release_case(1'b0,  0.0, "falling edge");
    release_case(1'b0,  0.1, "falling edge + 0.1 ns");
    release_case(1'b0,  0.2, "falling edge + 0.2 ns");
    release_case(1'b0,  0.3, "falling edge + 0.3 ns");
    release_case(1'b0, PERIOD / 4.0, "middle of track");

    // Release near the track edge, 1.0 ns after the falling edge
    release_case(1'b0, 0.7, "track edge - 0.3 ns");
    release_case(1'b0, 0.9, "track edge - 0.1 ns");
    release_case(1'b0, 1.0, "track edge");
    release_case(1'b0, 1.1, "track edge + 0.1 ns");
    release_case(1'b0, 1.3, "track edge + 0.3 ns");

    // Release near the rising edge and in the conversion
    release_case(1'b1, -0.3, "rising edge - 0.3 ns");
    release_case(1'b1, -0.2, "rising edge - 0.2 ns");
    release_case(1'b1, -0.1, "rising edge - 0.1 ns");
    release_case(1'b1,  0.0, "rising edge");
    release_case(1'b1,  0.1, "rising edge + 0.1 ns");
    release_case(1'b1,  0.2, "rising edge + 0.2 ns");
    release_case(1'b1,  0.3, "rising edge + 0.3 ns");
    release_case(1'b1, PERIOD / 4.0, "middle of conversion");

    check(unknowns == 0, $sformatf("%0d unknown output events after reset", unknowns));
    check(conv.protocol_errors == 0, $sformatf("%0d handshake errors", conv.protocol_errors));

    $display("tb_reset: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
