`timescale 1ns / 1ps

// The two rings' lead grows each loop with the input (vin, TOPN - TOPP in volts)
// until it passes the dead zone, or the loop counter forces a decision, which
// takes the sign of the last loop's lead. The first edge that the detector
// sees, the second, carries the start-up and has a lead and an offset of its
// own. Times are from the rise of EN.
module vco_comparator_model (
    input  real        vin,
    input  logic       en,
    input  logic       force_decision,
    output logic       done,
    output logic       dec,
    output logic       loop,
    output logic [3:0] loops
);

  real offset_mv;
  real first_offset_mv;
  real noise_mv;
  real loop_ns;
  real loop1_ns;
  real lead_ns_per_mv;
  real first_lead_ns_per_mv;
  real dead_zone_ns;
  real decide_ns;
  real force_ns;
  int  seed;
  int  trial = 0;

  initial begin
    offset_mv            = model_params::value("offset_mv");
    first_offset_mv      = model_params::value("first_offset_mv");
    noise_mv             = model_params::value("noise_mv");
    loop_ns              = model_params::value("loop_ns");
    loop1_ns             = model_params::value("loop1_ns");
    lead_ns_per_mv       = model_params::value("lead_ns_per_mv");
    first_lead_ns_per_mv = model_params::value("first_lead_ns_per_mv");
    dead_zone_ns         = model_params::value("dead_zone_ns");
    decide_ns            = model_params::value("decide_ns");
    force_ns             = model_params::value("force_ns");
    seed                 = 3 + 2 * int'(model_params::value("seed"));
    if (loop_ns <= 0.0 || loop1_ns <= 0.0 || lead_ns_per_mv <= 0.0 || first_lead_ns_per_mv <= 0.0 ||
        dead_zone_ns <= 0.0 || decide_ns <= 0.0 || force_ns <= 0.0 || noise_mv < 0.0) begin
      $fatal(1, "echelon_eye_model: the comparator's times, leads and noise must be positive");
    end
    done  = 1'b0;
    dec   = 1'b0;
    loop  = 1'b0;
    loops = '0;
  end

  // input-referred noise over one loop, drawn fresh for every loop (an estimate from .noise)
  function automatic real noise_draw();
    if (noise_mv == 0.0) begin
      return 0.0;
    end
    return noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(posedge en) begin
    trial++;
    loops = '0;
    fork
      run_trial(trial, $realtime, vin * 1.0e3);
    join_none
  end

  always @(negedge en) begin
    done = 1'b0;
    dec  = 1'b0;
    loop = 1'b0;
  end

  task automatic wait_until(input real start, input real at);
    if (start + at > $realtime) begin
      #(start + at - $realtime);
    end
  endtask

  // a trial ends when EN falls, and a later trial replaces it
  function automatic bit live(input int id);
    return en && id == trial;
  endfunction

  task automatic finish(input int id, input real start, input real at, input bit decision);
    wait_until(start, at);
    if (live(id)) begin
      loop = 1'b0;
      done = 1'b1;
      dec  = decision;
    end
  endtask

  task automatic run_trial(input int id, input real start, input real input_mv);
    real lead, armed_lead, loop_at, decide_at;
    bit  fired;
    lead = 0.0;
    for (int k = 1; live(id); k++) begin
      // The detector is armed by each ring's first falling edge, so the first
      // edge only closes a loop, and a ring that runs alone decides on its
      // second edge before the other closes the first loop. The armed edge
      // integrates the input for first_lead / lead loops, so its input-referred
      // noise is smaller than a loop's by the square root of that.
      if (k == 1) begin
        armed_lead = first_lead_ns_per_mv * (input_mv + first_offset_mv +
                                             noise_draw() * $sqrt(lead_ns_per_mv / first_lead_ns_per_mv));
        lead = (first_lead_ns_per_mv - lead_ns_per_mv) * (input_mv + first_offset_mv);
        loop_at   = loop1_ns + (lead < 0.0 ? -lead : lead) / 2.0;
        decide_at = decide_ns;
        if ((armed_lead > dead_zone_ns || armed_lead < -dead_zone_ns) && decide_at <= loop_at) begin
          finish(id, start, decide_at, armed_lead > 0.0);
          return;
        end
        fired = 1'b0;
      end else begin
        lead = k == 2 ? armed_lead : lead + lead_ns_per_mv * (input_mv + offset_mv + noise_draw());
        loop_at   = loop1_ns + (k - 1) * loop_ns + (lead < 0.0 ? -lead : lead) / 2.0;
        decide_at = decide_ns + (k - 2) * loop_ns;
        fired     = lead > dead_zone_ns || lead < -dead_zone_ns;
      end

      // the detector fires before the lagging ring closes its loop
      if (fired && decide_at <= loop_at) begin
        finish(id, start, decide_at, lead > 0.0);
        return;
      end

      wait_until(start, loop_at);
      if (!live(id)) begin
        return;
      end
      loop  = 1'b1;
      loops = loops + 1'b1;

      // the loop counter raises its force in the same step as LOOP
      #0.001;
      if (fired) begin
        finish(id, start, decide_at, lead > 0.0);
        return;
      end
      if (force_decision) begin
        finish(id, start, loop_at + force_ns, lead > 0.0);
        return;
      end

      wait_until(start, loop_at + loop_ns / 2.0);
      if (!live(id)) begin
        return;
      end
      loop = 1'b0;
    end
  endtask

endmodule
