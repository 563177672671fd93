`timescale 1ns / 1ps

// one side's bottom plates tracking their input; the top plate samples them when TOPRST falls
module sampler_model #(
    parameter string SIDE = "p"
) (
    input  real  vin,
    input  logic toprst,
    output real  held
);

  real level_v[model_params::TAU_POINTS_MAX];
  real tau_ns[model_params::TAU_POINTS_MAX];
  int  points;
  real tracked = 0.0;
  real input_v = 0.0;
  real last_ns = 0.0;
  real now_ns;
  int  segment = 1;

  initial begin
    points = int'(model_params::value("tau_points"));
    if (points < 2 || points > model_params::TAU_POINTS_MAX) begin
      $fatal(1, "echelon_eye_model: tau_points must lie from 2 to %0d, not %0d", model_params::TAU_POINTS_MAX, points);
    end
    for (int k = 0; k < points; k++) begin
      level_v[k] = model_params::value($sformatf("tau_level%0d_v", k));
      tau_ns[k]  = model_params::value($sformatf("tau_%s%0d_ns", SIDE, k));
      if (tau_ns[k] <= 0.0 || (k > 0 && level_v[k] <= level_v[k-1])) begin
        $fatal(1, "echelon_eye_model: the tracking table needs rising levels and positive time constants (point %0d)", k);
      end
    end
    held = 0.0;
  end

  // Both functions are static, because Icarus allocates a frame for every call of
  // an automatic one and the sine calls them at every input step. Neither waits.

  // time constant at the input level, held flat beyond the table
  function real tau_at(input real level);
    if (level <= level_v[0]) begin
      return tau_ns[0];
    end
    if (level > level_v[points-1]) begin
      return tau_ns[points-1];
    end
    // the input moves little between events, so the search starts from the last segment
    while (segment > 1 && level <= level_v[segment-1]) begin
      segment--;
    end
    while (level > level_v[segment]) begin
      segment++;
    end
    return tau_ns[segment-1] + (tau_ns[segment] - tau_ns[segment-1]) * (level - level_v[segment-1]) /
           (level_v[segment] - level_v[segment-1]);
  endfunction

  // first-order step over the time since the last event, with the input held in between
  function void advance();
    now_ns  = $realtime;
    tracked = input_v + (tracked - input_v) * $exp(-(now_ns - last_ns) / tau_at(input_v));
    last_ns = now_ns;
  endfunction

  // Tracking is integrated at all times, also while the bottom plates sit on the
  // references, because the 600 ns of tracking before each sample forget that state.
  always @(vin) begin
    advance();
    input_v = vin;
  end

  always @(negedge toprst) begin
    advance();
    held = tracked;
  end

endmodule
