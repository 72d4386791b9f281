// Model conversions of a list of inputs

`timescale 1ns / 1ps

module model_bench;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vinp, vinn;
  logic [5:0] bp1, bp2, bp3, trim;
  logic [6:0] code;
  logic       valid, map_err;
  real        vcm, x;
  string      path;
  integer     file, count, map_value;

  mysplin_rnm converter (.*);

  always #500 clk = ~clk;

  // Put x on the inputs, held until the conversion's VALID
  task automatic apply(input real value);
    vinp = vcm + value / 2;
    vinn = vcm - value / 2;
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", path)) $fatal(1, "model_bench: no +inputs=FILE");
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.9;
    if (!$value$plusargs("map=%d", map_value)) map_value = 16 * 4096 + 32 * 64 + 48;
    if (!$value$plusargs("trim=%d", trim)) trim = 6'd32;
    bp1 = map_value / 4096;
    bp2 = (map_value / 64) % 64;
    bp3 = map_value % 64;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %s", path);
    $display("model_bench: map %0d/%0d/%0d, trim %0d", bp1, bp2, bp3, trim);

    // first input, then release the reset between clock edges
    if ($fscanf(file, "%f", x) != 1) $fatal(1, "model_bench: no input in %s", path);
    apply(x);
    #1200 rst_n = 1'b1;

    // convert each input, and load the next one after VALID
    count = 0;
    forever begin
      @(posedge valid);
      $display("code %0d", code);
      count++;
      if ($fscanf(file, "%f", x) != 1) begin
        $display("model_bench: %0d conversions", count);
        $finish;
      end
      apply(x);
    end
  end

endmodule
