`timescale 1ns / 1ps

// one capacitor array with conventional switching; top is the top plate's move from VCMC
module cdac_model #(
    parameter bit NEGATIVE = 0
) (
    input  real        held,
    input  logic       sample,
    input  logic [9:0] b,
    output real        top,
    output real        gain
);

  real c_bit[10];
  real c_dummy;
  real c_top;
  real c_total;
  real vrefp_v;
  real vrefn_v;
  real high_v;
  real low_v;

  // units drawn at the kit's cap_cmim matching, each bit from its own nominal unit
  initial begin
    real sigma, unit;
    int  seed;
    int  draw;
    sigma   = model_params::value("unit_sigma");
    seed    = 2 * int'(model_params::value("seed")) + NEGATIVE;
    vrefp_v = model_params::value("vrefp_v");
    vrefn_v = model_params::value("vrefn_v");
    c_top   = model_params::value("c_top_ff");

    // bit high takes VREFP on the positive array and VREFN on the negative one
    high_v  = NEGATIVE ? vrefn_v : vrefp_v;
    low_v   = NEGATIVE ? vrefp_v : vrefn_v;

    if (sigma < 0.0 || c_top < 0.0) begin
      $fatal(1, "echelon_eye_model: unit_sigma and c_top_ff must not be negative");
    end
    for (int k = 0; k < 10; k++) begin
      unit = model_params::value($sformatf("c_bit%0d_ff", k)) / (1 << k);
      if (unit <= 0.0) begin
        $fatal(1, "echelon_eye_model: c_bit%0d_ff must be positive", k);
      end
      c_bit[k] = 0.0;
      for (int u = 0; u < (1 << k); u++) begin
        draw = $dist_normal(seed, 0, 1000000);
        c_bit[k] += unit * (1.0 + sigma * draw / 1.0e6);
      end
    end
    draw    = $dist_normal(seed, 0, 1000000);
    c_dummy = model_params::value("c_dummy_ff") * (1.0 + sigma * draw / 1.0e6);
    c_total = c_dummy + c_top;
    for (int k = 0; k < 10; k++) begin
      c_total += c_bit[k];
    end
    gain = (c_total - c_top) / c_total;
    top  = 0.0;
  end

  always @(held or sample or b) begin
    real high_step, low_step;
    if (sample) begin
      top = 0.0;
    end else begin
      // One expression in bit order, the same sum as a loop. Icarus reads a real
      // variable through a slow path, and the loop over the bits cost more than
      // the rest of the model.
      high_step = high_v - held;
      low_step  = low_v - held;
      top = (c_dummy * low_step + c_bit[0] * (b[0] ? high_step : low_step) + c_bit[1] * (b[1] ? high_step : low_step) +
             c_bit[2] * (b[2] ? high_step : low_step) + c_bit[3] * (b[3] ? high_step : low_step) +
             c_bit[4] * (b[4] ? high_step : low_step) + c_bit[5] * (b[5] ? high_step : low_step) +
             c_bit[6] * (b[6] ? high_step : low_step) + c_bit[7] * (b[7] ? high_step : low_step) +
             c_bit[8] * (b[8] ? high_step : low_step) + c_bit[9] * (b[9] ? high_step : low_step)) / c_total;
    end
  end

endmodule
