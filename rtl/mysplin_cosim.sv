// Controller wrapper for ngspice d_cosim

`timescale 1ns / 1ps

// The Icarus shim of d_cosim carries each port in one 32-bit word and takes a
// port's first node as its leftmost bit, so every vector here is at most 32 bits
// wide and counts upwards from the left, in the order of the node lists.
module mysplin_cosim (
    input  logic [0:20] din,
    output logic [0:31] control,
    output logic [0:31] low_units,
    output logic [0:31] low_units_upper,
    output logic [0:31] high_units,
    output logic [0:31] high_units_upper
);

  logic [6:0]  code;
  logic [4:0]  fine_high, fine_low;
  logic [63:0] therm_low, therm_high;

  mysplin_ctrl controller (
      .clk        (din[0]),
      .rst_n      (din[1]),
      .cmp        (din[2]),
      .bp1        (din[3:8]),
      .bp2        (din[9:14]),
      .bp3        (din[15:20]),
      .code       (code),
      .valid      (control[7]),
      .map_err    (control[8]),
      .top_reset  (control[9]),
      .therm_reset(control[10]),
      .track      (control[11]),
      .bus        (control[12]),
      .end_low    (control[13]),
      .end_high   (control[14]),
      .fine_high  (fine_high),
      .fine_low   (fine_low),
      .therm_low  (therm_low),
      .therm_high (therm_high)
  );

  assign control[0:6]   = code;
  assign control[15:19] = fine_high;
  assign control[20:24] = fine_low;
  assign control[25:31] = 7'd0;

  // unit i of each DAC on node i of its lists
  always_comb begin
    for (int unit = 0; unit < 32; unit++) begin
      low_units[unit]        = therm_low[unit];
      low_units_upper[unit]  = therm_low[unit + 32];
      high_units[unit]       = therm_high[unit];
      high_units_upper[unit] = therm_high[unit + 32];
    end
  end

endmodule
