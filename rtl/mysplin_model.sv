// Mysplin analog core model

`timescale 1ns / 1ps

// The arrays are modelled by charge. A share is the step of the top difference
// over the step of one bottom plate, so it holds the parasitics and the coupling
// of the two tops through the comparator's input pair, and the two tops computed
// here are right in their difference only. The comparator trips when TOPN - TOPP
// reaches its own offset, taken at its input.
module mysplin_model (
    input  logic        clk,
    input  real         vinp,
    input  real         vinn,
    input  logic [5:0]  trim,
    input  logic        top_reset,
    input  logic        therm_reset,
    input  logic        track,
    input  logic        bus,
    input  logic        end_low,
    input  logic        end_high,
    input  logic [4:0]  fine_high,
    input  logic [4:0]  fine_low,
    input  logic [63:0] therm_low,
    input  logic [63:0] therm_high,
    output logic        cmp
);

  // references
  real vrefp = 1.3;
  real vrefn = 0.5;
  real vcm = 0.9;

  // driver: VON - VOP = drv_gain (x + noise) + drv_offset
  real drv_gain = 1.0;
  real drv_offset = 0.0;
  real drv_noise = 0.0;

  // thermometer DACs, level gain about VCM and level error at the reset code
  real therm_low_gain = 1.0;
  real therm_high_gain = 1.0;
  real therm_low_offset = 0.0;
  real therm_high_offset = 0.0;

  // reference buffers, output minus input at three levels
  real refbuf_level_low = 0.6;
  real refbuf_level_mid = 0.9;
  real refbuf_level_high = 1.2;
  real refbuf_l_offset_low = 0.0;
  real refbuf_l_offset_mid = 0.0;
  real refbuf_l_offset_high = 0.0;
  real refbuf_h_offset_low = 0.0;
  real refbuf_h_offset_mid = 0.0;
  real refbuf_h_offset_high = 0.0;

  // fine arrays, bit 4 down to 0 and the terminating unit
  real fine_share [0:5] = '{1.0 / 32, 1.0 / 16, 1.0 / 8, 1.0 / 4, 1.0 / 2, 1.0 / 32};
  real neg_share = 0.5;

  // comparator at its input: offset at three common modes, trim step, noise
  real cmp_cm_low = 0.7;
  real cmp_cm_mid = 0.9;
  real cmp_cm_high = 1.1;
  real cmp_offset_low = 0.0;
  real cmp_offset_mid = 0.0;
  real cmp_offset_high = 0.0;
  real cmp_trim_step = 0.0;
  real cmp_noise = 0.0;

  integer seed = 1;

  // Parabola through three points, so that three measured levels are met exactly
  function automatic real parabola(input real x, input real x0, input real x1, input real x2,
                                   input real y0, input real y1, input real y2);
    parabola = y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  function automatic real normal();
    normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic integer units_on(input logic [63:0] units);
    units_on = 0;
    for (int unit = 0; unit < 64; unit++) units_on += units[unit];
  endfunction

  task automatic set_parameter(input string name, input real value);
    if (name == "vrefp") vrefp = value;
    else if (name == "vrefn") vrefn = value;
    else if (name == "vcm") vcm = value;
    else if (name == "drv_gain") drv_gain = value;
    else if (name == "drv_offset") drv_offset = value;
    else if (name == "drv_noise") drv_noise = value;
    else if (name == "therm_low_gain") therm_low_gain = value;
    else if (name == "therm_high_gain") therm_high_gain = value;
    else if (name == "therm_low_offset") therm_low_offset = value;
    else if (name == "therm_high_offset") therm_high_offset = value;
    else if (name == "refbuf_level_low") refbuf_level_low = value;
    else if (name == "refbuf_level_mid") refbuf_level_mid = value;
    else if (name == "refbuf_level_high") refbuf_level_high = value;
    else if (name == "refbuf_l_offset_low") refbuf_l_offset_low = value;
    else if (name == "refbuf_l_offset_mid") refbuf_l_offset_mid = value;
    else if (name == "refbuf_l_offset_high") refbuf_l_offset_high = value;
    else if (name == "refbuf_h_offset_low") refbuf_h_offset_low = value;
    else if (name == "refbuf_h_offset_mid") refbuf_h_offset_mid = value;
    else if (name == "refbuf_h_offset_high") refbuf_h_offset_high = value;
    else if (name == "fine_share_0") fine_share[0] = value;
    else if (name == "fine_share_1") fine_share[1] = value;
    else if (name == "fine_share_2") fine_share[2] = value;
    else if (name == "fine_share_3") fine_share[3] = value;
    else if (name == "fine_share_4") fine_share[4] = value;
    else if (name == "fine_share_term") fine_share[5] = value;
    else if (name == "neg_share") neg_share = value;
    else if (name == "cmp_cm_low") cmp_cm_low = value;
    else if (name == "cmp_cm_mid") cmp_cm_mid = value;
    else if (name == "cmp_cm_high") cmp_cm_high = value;
    else if (name == "cmp_offset_low") cmp_offset_low = value;
    else if (name == "cmp_offset_mid") cmp_offset_mid = value;
    else if (name == "cmp_offset_high") cmp_offset_high = value;
    else if (name == "cmp_trim_step") cmp_trim_step = value;
    else if (name == "cmp_noise") cmp_noise = value;
    else $fatal(1, "mysplin_model: unknown parameter %s", name);
  endtask

  // read parameters
  initial begin
    string path, line, name, rest;
    integer file, count, number;
    real value;

    if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "mysplin_model: cannot open %s", path);
      number = 0;
      while ($fgets(line, file) != 0) begin
        number++;

        // Cut the comment by hand, because %s would read a '#' as part of a name
        for (int index = 0; index < line.len(); index++)
          if (line[index] == "#") begin
            line = line.substr(0, index - 1);
            break;
          end
        name = "";
        rest = "";
        count = $sscanf(line, "%s %f %s", name, value, rest);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) $fatal(1, "mysplin_model: %s line %0d is not a name and a value", path, number);
      end
      $fclose(file);
      $display("mysplin_model: parameters from %s, seed %0d", path, seed);
    end else begin
      $display("mysplin_model: ideal, no parameter file");
    end
  end

  // thermometer tops hold the unit count at their release
  integer low_units = 32;
  integer high_units = 32;
  integer low_reset_units = 32;
  integer high_reset_units = 32;

  always @(therm_low) low_units = units_on(therm_low);
  always @(therm_high) high_units = units_on(therm_high);

  always @(therm_reset or low_units or high_units)
    if (therm_reset) begin
      low_reset_units = low_units;
      high_reset_units = high_units;
    end

  function automatic real therm_level(input integer units, input integer reset_units, input real gain,
                                      input real offset);
    if (therm_reset) therm_level = vcm;
    else therm_level = vcm + offset + gain * (units - reset_units) * (vrefp - vrefn) / 64;
  endfunction

  function automatic real refbuf_low(input real level);
    refbuf_low = level + parabola(level, refbuf_level_low, refbuf_level_mid, refbuf_level_high,
                                  refbuf_l_offset_low, refbuf_l_offset_mid, refbuf_l_offset_high);
  endfunction

  function automatic real refbuf_high(input real level);
    refbuf_high = level + parabola(level, refbuf_level_low, refbuf_level_mid, refbuf_level_high,
                                   refbuf_h_offset_low, refbuf_h_offset_mid, refbuf_h_offset_high);
  endfunction

  // sample the driver as the array tops open
  real drive_p, drive_n;
  initial begin
    drive_p = vcm;
    drive_n = vcm;
  end

  always @(negedge top_reset) begin
    real drive;
    drive = drv_gain * (vinp - vinn + (drv_noise > 0.0 ? drv_noise * normal() : 0.0)) + drv_offset;
    drive_p = vcm + drive / 2;
    drive_n = vcm - drive / 2;
  end

  // array tops from charge, then the decision
  function automatic logic decide();
    real rail_low, rail_high, bottom, top_p, top_n, common, offset;

    rail_low = end_low ? vrefn : refbuf_low(therm_level(low_units, low_reset_units, therm_low_gain, therm_low_offset));
    rail_high = end_high ? vrefp : refbuf_high(therm_level(high_units, high_reset_units, therm_high_gain, therm_high_offset));

    top_p = vcm;
    top_n = vcm;
    if (!top_reset && bus) begin
      for (int bit_index = 0; bit_index < 5; bit_index++) begin
        bottom = fine_high[bit_index] ? rail_high : rail_low;
        top_p += fine_share[bit_index] * (bottom - (bit_index == 4 ? drive_p : vcm));
      end
      top_p += fine_share[5] * (rail_low - vcm);
      top_n += neg_share * (vcm - drive_n);
    end

    common = (top_p + top_n) / 2;
    offset = parabola(common, cmp_cm_low, cmp_cm_mid, cmp_cm_high, cmp_offset_low, cmp_offset_mid, cmp_offset_high)
           + cmp_trim_step * (trim - 32.0);
    if (cmp_noise > 0.0) offset += cmp_noise * normal();
    decide = top_n - top_p >= offset;
  endfunction

  // strobe on every falling edge, inputs as they stand before the edge
  initial cmp = 1'b0;
  always @(negedge clk) cmp <= decide();

endmodule
