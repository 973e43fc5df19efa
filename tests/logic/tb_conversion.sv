// Conversion testbench of sar_ctrl
`timescale 1ns/1ps

module tb_conversion;

  localparam real PERIOD = 20.0 / 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [5:0] code;
  logic valid;
  int passed = 0;
  int failed = 0;

  sar_converter conv (.clk(clk), .rst_n(rst_n), .code(code), .valid(valid));

  always #(PERIOD / 2.0) clk = ~clk;

  // Expected results of the conversions in flight
  real   start_queue[$];
  real   x_queue[$];
  int    code_queue[$];
  int    tolerance_queue[$];
  int    cycle2_queue[$];
  string label_queue[$];
  int    codes_seen[0:63];

  // Ideal quantizer of x in LSB
  function automatic int ideal(input real x);
    int value;
    value = $rtoi($floor(x)) + 32;
    if (value < 0) value = 0;
    if (value > 63) value = 63;
    return value;
  endfunction

  // Code the architecture gives for the faults now set
  function automatic int reference(input real x);
    int coarse_ones, fine_ones;
    coarse_ones = 0;
    for (int k = 1; k <= 7; k++)
      coarse_ones += conv.stuck1[k] ? 1 : (x > 8.0 * (k - 4) + conv.offset[k]);
    fine_ones = 0;
    for (int k = 1; k <= 7; k++)
      fine_ones += conv.stuck2[k] ? 1 : (x > 8.0 * coarse_ones + k - 32 + conv.offset[k]);
    return 8 * coarse_ones + fine_ones;
  endfunction

  // Start one conversion of x in the next track
  task automatic convert(input real x, input int tolerance, input string label);
    int expected;
    @(negedge clk);
    conv.x = x;
    expected = reference(x);
    @(posedge clk);
    start_queue.push_back($realtime);
    x_queue.push_back(x);
    code_queue.push_back(expected);
    tolerance_queue.push_back(tolerance);
    cycle2_queue.push_back(1);
    label_queue.push_back(label);
  endtask

  // Check the result of the previous conversion
  int errors_before = 0;

  always @(posedge clk) begin : check
    real x;
    int expected, tolerance, cycle2, errors_now;
    string label, problem;
    #0.1;
    errors_now = conv.protocol_errors;
    if (start_queue.size() > 0 && start_queue[0] < $realtime - 1.0) begin
      void'(start_queue.pop_front());
      x = x_queue.pop_front();
      expected = code_queue.pop_front();
      tolerance = tolerance_queue.pop_front();
      cycle2 = cycle2_queue.pop_front();
      label = label_queue.pop_front();
      problem = "";
      if (valid !== 1'b1)
        problem = "valid low";
      else if (code !== expected)
        problem = $sformatf("code %0d, reference %0d", code, expected);
      else if (code > ideal(x) + tolerance || code + tolerance < ideal(x))
        problem = $sformatf("code %0d, ideal %0d", code, ideal(x));
      else if (errors_now != errors_before)
        problem = "handshake error";
      else if (cycle2 && (conv.last_ck_rises != 2 || conv.last_c2_rises != 1))
        problem = $sformatf("%0d ck and %0d c2 pulses", conv.last_ck_rises, conv.last_c2_rises);
      else if (!cycle2 && (conv.last_ck_rises != 1 || conv.last_c2_rises != 0))
        problem = $sformatf("%0d ck and %0d c2 pulses without cycle 2", conv.last_ck_rises, conv.last_c2_rises);
      if (problem == "") begin
        passed++;
        codes_seen[code]++;
      end else begin
        failed++;
        $display("FAIL %s: x = %0.3f LSB, %s", label, x, problem);
      end
    end
    errors_before = errors_now;
  end

  // Wait until the queue has been checked
  task automatic drain;
    while (start_queue.size() > 0) @(posedge clk);
    @(posedge clk);
    #0.2;
  endtask

  task automatic clear_faults;
    @(negedge clk);
    for (int k = 1; k <= 7; k++) conv.offset[k] = 0.0;
    conv.stuck1 = '0;
    conv.stuck2 = '0;
  endtask

  task automatic report(input string group);
    $display("%-24s %0d passed, %0d failed so far", group, passed, failed);
  endtask

  int seed = 7;
  int missing;

  initial begin
    for (int c = 0; c <= 63; c++) codes_seen[c] = 0;

    // Reset for two clocks
    #0.1 rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // Sweep the input over full scale and beyond
    for (int i = 0; i < 350; i++)
      convert(-34.9 + 0.2 * i, 0, "sweep");
    convert(0.5, 0, "sweep flush");
    drain();
    missing = 0;
    for (int c = 0; c <= 63; c++) if (codes_seen[c] == 0) missing++;
    if (missing == 0) passed++;
    else begin
      failed++;
      $display("FAIL sweep: %0d codes never seen", missing);
    end
    report("sweep");

    // Bubble in the coarse word from a large offset
    clear_faults();
    conv.offset[3] = 9.0;
    for (int i = 0; i < 80; i++)
      convert(-9.875 + 0.25 * i, 9, "bubble high");
    drain();
    clear_faults();
    conv.offset[5] = -9.0;
    for (int i = 0; i < 80; i++)
      convert(-9.875 + 0.25 * i, 9, "bubble low");
    drain();

    // Small random offsets on every comparator
    clear_faults();
    for (int k = 1; k <= 7; k++)
      conv.offset[k] = ($itor($urandom(seed) % 1800) - 900.0) / 1000.0;
    for (int i = 0; i < 140; i++)
      convert(-34.875 + 0.5 * i, 1, "random offsets");
    drain();
    report("bubbles");

    // Time out one coarse comparator on each side of its threshold
    for (int k = 1; k <= 7; k++)
      for (int side = -1; side <= 1; side += 2) begin
        clear_faults();
        conv.stuck1[k] = 1'b1;
        convert(8.0 * (k - 4) + 0.3 * side, 1, $sformatf("tmo1 comparator %0d", k));
      end
    drain();
    report("tmo1 timeout");

    // Time out one fine comparator at the track edge
    for (int s = 1; s <= 6; s += 5)
      for (int k = 1; k <= 7; k++)
        for (int side = -1; side <= 1; side += 2) begin
          clear_faults();
          conv.stuck2[k] = 1'b1;
          convert(8.0 * s - 32 + k + 0.3 * side, 1, $sformatf("fine timeout comparator %0d", k));
        end
    drain();
    report("track edge timeout");

    // Time out both cycles in one conversion
    clear_faults();
    conv.stuck1[4] = 1'b1;
    conv.stuck2[2] = 1'b1;
    convert(-0.3, 2, "both timeouts");
    convert(1.7, 1, "both timeouts");
    drain();

    // With no coarse decision cycle 2 runs on the forced word
    clear_faults();
    conv.stuck1 = 7'h7f;
    convert(5.5, 100, "no coarse decision");
    drain();
    clear_faults();
    convert(5.5, 0, "recovery");
    drain();
    report("double and dead timeouts");

    // Count handshake errors outside the checked conversions too
    if (conv.protocol_errors == 0) passed++;
    else begin
      failed++;
      $display("FAIL handshakes: %0d errors in the whole run", conv.protocol_errors);
    end

    $display("tb_conversion: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
