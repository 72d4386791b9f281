// Mysplin logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real FULL_SCALE = 0.8;
  localparam real VCM = 0.9;
  localparam int TIMEOUT_CLOCKS = 40;
  localparam int RELEASE_LATENCY = 17;

  // Inputs near a code edge sit this far inside it, in codes
  localparam real EDGE_MARGIN = 0.05;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vinp = VCM;
  real        vinn = VCM;
  logic [5:0] bp1 = 6'd16;
  logic [5:0] bp2 = 6'd32;
  logic [5:0] bp3 = 6'd48;
  logic [5:0] trim = 6'd32;
  logic [6:0] code;
  logic       valid;
  logic       map_err;

  mysplin_rnm dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .vinp   (vinp),
      .vinn   (vinn),
      .bp1    (bp1),
      .bp2    (bp2),
      .bp3    (bp3),
      .trim   (trim),
      .code   (code),
      .valid  (valid),
      .map_err(map_err)
  );

  // 1 MHz clock, rising at 500 ns and every 1 us after
  always #500 clk = ~clk;

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer group_checks = 0;
  integer group_failures = 0;
  string  group = "";

  // transfer function, as the converter's measurement scripts use it
  function automatic real threshold(input real unit);
    return (unit / 32.0 - 1.0) * FULL_SCALE;
  endfunction

  function automatic logic legal_map(input int b1, input int b2, input int b3);
    return b1 >= 8 && b2 - b1 >= 8 && b3 - b2 >= 8 && b3 <= 56;
  endfunction

  function automatic int map_edge(input int index, input int b1, input int b2, input int b3);
    if (!legal_map(b1, b2, b3)) begin
      b1 = 16;
      b2 = 32;
      b3 = 48;
    end
    case (index)
      0: return 0;
      1: return b1;
      2: return b2;
      3: return b3;
      default: return 64;
    endcase
  endfunction

  function automatic int expected_code(input real x, input int b1, input int b2, input int b3);
    real low, high;
    int fine;
    if (x < threshold(0)) return 0;
    if (x >= threshold(64)) return 127;
    for (int segment = 0; segment < 4; segment++) begin
      low = threshold(map_edge(segment, b1, b2, b3));
      high = threshold(map_edge(segment + 1, b1, b2, b3));
      if (x >= low && x < high) begin
        fine = $rtoi($floor(32.0 * (x - low) / (high - low)));
        if (fine > 31) fine = 31;
        return 32 * segment + fine;
      end
    end
    return -1;
  endfunction

  // Input at a position inside a code (0 its lower edge, 1 its upper edge)
  function automatic real code_input(input int value, input int b1, input int b2, input int b3, input real position);
    real low, high;
    low = threshold(map_edge(value / 32, b1, b2, b3));
    high = threshold(map_edge(value / 32 + 1, b1, b2, b3));
    return low + ((value % 32) + position) * (high - low) / 32.0;
  endfunction

  // bookkeeping
  task automatic start_group(input string name);
    group = name;
    group_checks = 0;
    group_failures = 0;
    $display("group %s", name);
  endtask

  task automatic end_group();
    $display("group %s checks %0d failed %0d", group, group_checks, group_failures);
  endtask

  task automatic check(input logic passed, input string what);
    checks++;
    group_checks++;
    if (!passed) begin
      failures++;
      group_failures++;
      $display("FAIL %s at %t: %s", group, $realtime, what);
    end
  endtask

  // Count unknown outputs once reset has been asserted
  logic reset_seen = 1'b0;

  task automatic check_known(input string when);
    // Reduce by XOR, which gives x for any unknown bit, because this Icarus reads
    // $isunknown of a concatenation as true even when every bit is known
    if ((^{code, valid, map_err}) === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN %s at %t: code %b valid %b map_err %b", when, $realtime, code, valid, map_err);
    end
  endtask

  always @(negedge clk) if (reset_seen) check_known("clock");

  // Wait for VALID by rising edges, checked 1 ns after each edge
  task automatic wait_valid(output int edges, output logic seen);
    seen = 1'b0;
    edges = 0;
    while (!seen && edges < TIMEOUT_CLOCKS) begin
      @(posedge clk);
      edges++;
      #1;
      seen = (valid === 1'b1);
    end
  endtask

  task automatic apply(input real x, input int b1, input int b2, input int b3);
    vinp = VCM + x / 2;
    vinn = VCM - x / 2;
    bp1 = b1;
    bp2 = b2;
    bp3 = b3;
  endtask

  task automatic judge(input real x, input int b1, input int b2, input int b3, input logic seen);
    int expected;
    expected = expected_code(x, b1, b2, b3);
    if (!seen) begin
      check(1'b0, $sformatf("no VALID within %0d clocks for x %.5f map %0d/%0d/%0d", TIMEOUT_CLOCKS, x, b1, b2, b3));
      return;
    end
    check(code === expected[6:0] && map_err === !legal_map(b1, b2, b3),
          $sformatf("x %.5f map %0d/%0d/%0d: code %0d map_err %b, expected %0d and %b",
                    x, b1, b2, b3, code, map_err, expected, !legal_map(b1, b2, b3)));
  endtask

  // One conversion: inputs set just after the previous VALID or a release
  task automatic convert(input real x, input int b1, input int b2, input int b3);
    int edges;
    logic seen;
    apply(x, b1, b2, b3);
    wait_valid(edges, seen);
    judge(x, b1, b2, b3, seen);
  endtask

  // Every code of a map at both edges and the middle
  task automatic sweep(input int b1, input int b2, input int b3);
    real x;
    for (int value = 0; value < 128; value++) begin
      for (int step = 0; step < 3; step++) begin
        x = code_input(value, b1, b2, b3, step == 0 ? EDGE_MARGIN : (step == 1 ? 0.5 : 1.0 - EDGE_MARGIN));
        check(expected_code(x, b1, b2, b3) == value, $sformatf("bench input %.6f does not fall in code %0d", x, value));
        convert(x, b1, b2, b3);
      end
    end
  endtask

  // Assert reset asynchronously and check the outputs 1 ns later
  task automatic assert_reset();
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check_known("reset");
    check(code === 7'd0 && valid === 1'b0 && map_err === 1'b0,
          $sformatf("outputs after reset: code %b valid %b map_err %b", code, valid, map_err));
  endtask

  // Release at an offset from a rising edge (negative: before the next one), then convert
  task automatic release_and_convert(input real offset, input real x, input int b1, input int b2, input int b3);
    int edges;
    logic seen;
    @(posedge clk);
    #(offset < 0 ? 1000.0 + offset : offset);
    apply(x, b1, b2, b3);
    rst_n = 1'b1;
    wait_valid(edges, seen);
    check(seen && edges == RELEASE_LATENCY,
          $sformatf("release %.3f ns from a rising edge: first VALID on edge %0d, expected %0d",
                    offset, seen ? edges : -1, RELEASE_LATENCY));
    judge(x, b1, b2, b3, seen);
  endtask

  // Wait for a VALID, then into the middle of the next conversion
  task automatic into_conversion(input int clocks);
    int edges;
    logic seen;
    wait_valid(edges, seen);
    check(seen, "no VALID before a reset in mid-conversion");
    repeat (clocks) @(posedge clk);
    #300;
  endtask

  // Maps for the sweep: legal ones with narrow segments at each place, then illegal ones
  int maps[13][3] = '{
      '{16, 32, 48}, '{8, 28, 56}, '{24, 32, 40}, '{16, 24, 32}, '{8, 16, 56}, '{40, 48, 56}, '{8, 16, 24},
      '{4, 32, 48}, '{16, 20, 48}, '{16, 40, 60}, '{32, 24, 40}, '{0, 0, 0}, '{63, 63, 63}};
  real over_range[6] = '{-1.0, -0.81, -0.8, 0.8, 0.81, 1.0};
  real offsets[5] = '{-0.01, 0.01, 250.0, 500.0, -250.0};
  int reset_clocks[5] = '{0, 0, 1, 9, 13};

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if ($test$plusargs("vcd")) $dumpvars(0, logic_tb);

    // reset before the first clock edge, then the first release
    start_group("reset");
    #200;
    assert_reset();
    repeat (2) @(negedge clk);
    release_and_convert(offsets[0], 0.0063, 16, 32, 48);
    end_group();

    start_group("sweep");
    foreach (maps[index]) sweep(maps[index][0], maps[index][1], maps[index][2]);
    end_group();

    start_group("over_range");
    foreach (over_range[index]) begin
      convert(over_range[index], 16, 32, 48);
      convert(over_range[index], 8, 28, 56);
      convert(over_range[index], 4, 32, 48);
    end
    end_group();

    // Pins change after clock 0 of a conversion, which must finish on the map it read
    start_group("map_change");
    convert(0.1031, 24, 32, 40);
    convert(0.1031, 8, 28, 56);
    convert(0.1031, 16, 20, 48);
    convert(0.1031, 24, 32, 40);
    begin
      int edges;
      logic seen;
      apply(-0.3531, 16, 24, 32);
      repeat (2) @(posedge clk);
      #100;
      apply(-0.3531, 8, 28, 56);
      wait_valid(edges, seen);
      judge(-0.3531, 16, 24, 32, seen);
      convert(-0.3531, 8, 28, 56);
      apply(0.4719, 16, 48, 56);
      repeat (2) @(posedge clk);
      #100;
      apply(0.4719, 60, 62, 63);
      wait_valid(edges, seen);
      judge(0.4719, 16, 48, 56, seen);
      convert(0.4719, 60, 62, 63);
      convert(0.4719, 16, 48, 56);
    end
    end_group();

    // Reset in mid-conversion after an illegal map has set MAP_ERR
    start_group("mid_reset");
    convert(0.2063, 4, 32, 48);
    into_conversion(7);
    assert_reset();
    repeat (2) @(negedge clk);
    release_and_convert(offsets[1], -0.6563, 8, 28, 56);
    convert(0.7063, 8, 28, 56);
    end_group();

    // Releases at the other offsets, each from a reset in a different conversion phase
    start_group("release");
    for (int index = 2; index < 5; index++) begin
      into_conversion(reset_clocks[index]);
      assert_reset();
      repeat (3) @(negedge clk);
      release_and_convert(offsets[index], 0.1031 * index - 0.4, 24, 32, 40);
    end
    end_group();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb: done");
    $finish;
  end

endmodule
