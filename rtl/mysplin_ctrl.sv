// Mysplin SAR controller

`timescale 1ns / 1ps

module mysplin_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic [5:0]  bp1,
    input  logic [5:0]  bp2,
    input  logic [5:0]  bp3,
    output logic [6:0]  code,
    output logic        valid,
    output logic        map_err,
    output logic        top_reset,
    output logic        therm_reset,
    output logic        track,
    output logic        bus,
    output logic        end_low,
    output logic        end_high,
    output logic [4:0]  fine_high,
    output logic [4:0]  fine_low,
    output logic [63:0] therm_low,
    output logic [63:0] therm_high
);

  localparam logic [5:0] MID = 6'd32;

  logic [3:0] phase, next_phase;
  logic [5:0] break1, break2, break3;
  logic [5:0] code_low, code_high;
  logic [1:0] segment;
  logic [4:0] fine;

  // map check
  logic legal;
  always_comb begin
    legal = ({1'b0, bp1} >= 7'd8) && ({1'b0, bp2} >= {1'b0, bp1} + 7'd8)
            && ({1'b0, bp3} >= {1'b0, bp2} + 7'd8) && ({1'b0, bp3} <= 7'd56);
  end

  // thermometer decode
  function automatic logic [63:0] thermometer(input logic [5:0] level);
    thermometer = (64'd1 << level) - 64'd1;
  endfunction

  assign therm_low  = thermometer(code_low);
  assign therm_high = thermometer(code_high);
  assign fine_high  = bus ? fine : 5'd0;
  assign fine_low   = bus ? ~fine : 5'd0;

  assign next_phase = phase + 4'd1;

  // Release RST_N through two flip-flops, so that every phase bit leaves reset
  // on the same clock edge. Assertion stays asynchronous.
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // sequence on rising edges
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= 4'd15;
      break1      <= 6'd16;
      break2      <= 6'd32;
      break3      <= 6'd48;
      map_err     <= 1'b0;
      code_low    <= MID;
      code_high   <= MID;
      segment     <= 2'd0;
      fine        <= 5'd0;
      code        <= 7'd0;
      valid       <= 1'b0;
      top_reset   <= 1'b1;
      therm_reset <= 1'b1;
      end_low     <= 1'b0;
      end_high    <= 1'b0;
    end else begin
      phase <= next_phase;
      valid <= 1'b0;
      case (next_phase)
        4'd0: begin
          top_reset   <= 1'b1;
          therm_reset <= 1'b1;
          code_low    <= MID;
          code_high   <= MID;
          end_low     <= 1'b0;
          end_high    <= 1'b0;
          fine        <= 5'd0;
          map_err     <= !legal;
          break1      <= legal ? bp1 : 6'd16;
          break2      <= legal ? bp2 : 6'd32;
          break3      <= legal ? bp3 : 6'd48;
        end
        4'd1: therm_reset <= 1'b0;
        4'd2: code_low <= break2;
        4'd4: top_reset <= 1'b0;
        4'd6: begin
          segment[1] <= cmp;
          code_low   <= cmp ? break3 : break1;
        end
        4'd8: begin
          segment[0] <= cmp;
          fine       <= 5'b10000;
          case ({segment[1], cmp})
            2'd0: begin end_low <= 1'b1; code_high <= break1; end
            2'd1: begin code_low <= break1; code_high <= break2; end
            2'd2: begin code_low <= break2; code_high <= break3; end
            default: begin code_low <= break3; end_high <= 1'b1; end
          endcase
        end
        4'd10: fine <= {cmp, 4'b1000};
        4'd11: fine <= {fine[4], cmp, 3'b100};
        4'd12: fine <= {fine[4:3], cmp, 2'b10};
        4'd13: fine <= {fine[4:2], cmp, 1'b1};
        4'd14: begin
          fine  <= {fine[4:1], cmp};
          code  <= {segment, fine[4:1], cmp};
          valid <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // Open the inputs and join the buses on the falling edge of clock 4. Tracking
  // restarts on the falling edge of clock 0, so it lasts 4 us in all.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      track <= 1'b1;
      bus   <= 1'b0;
    end else if (phase == 4'd4) begin
      track <= 1'b0;
      bus   <= 1'b1;
    end else if (phase == 4'd0) begin
      track <= 1'b1;
      bus   <= 1'b0;
    end
  end

endmodule
