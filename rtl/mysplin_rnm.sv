// Mysplin real-number view

`timescale 1ns / 1ps

module mysplin_rnm (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    input  logic [5:0] bp1,
    input  logic [5:0] bp2,
    input  logic [5:0] bp3,
    input  logic [5:0] trim,
    output logic [6:0] code,
    output logic       valid,
    output logic       map_err
);

  logic        cmp;
  logic        top_reset, therm_reset, track, bus, end_low, end_high;
  logic [4:0]  fine_high, fine_low;
  logic [63:0] therm_low, therm_high;

  mysplin_ctrl controller (
      .clk        (clk),
      .rst_n      (rst_n),
      .cmp        (cmp),
      .bp1        (bp1),
      .bp2        (bp2),
      .bp3        (bp3),
      .code       (code),
      .valid      (valid),
      .map_err    (map_err),
      .top_reset  (top_reset),
      .therm_reset(therm_reset),
      .track      (track),
      .bus        (bus),
      .end_low    (end_low),
      .end_high   (end_high),
      .fine_high  (fine_high),
      .fine_low   (fine_low),
      .therm_low  (therm_low),
      .therm_high (therm_high)
  );

  mysplin_model core (
      .clk        (clk),
      .vinp       (vinp),
      .vinn       (vinn),
      .trim       (trim),
      .top_reset  (top_reset),
      .therm_reset(therm_reset),
      .track      (track),
      .bus        (bus),
      .end_low    (end_low),
      .end_high   (end_high),
      .fine_high  (fine_high),
      .fine_low   (fine_low),
      .therm_low  (therm_low),
      .therm_high (therm_high),
      .cmp        (cmp)
  );

endmodule
