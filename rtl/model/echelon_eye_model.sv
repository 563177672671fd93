`timescale 1ns / 1ps

// vinp and vinn are the two input pins in volts (0.6 V common mode, 0.8 Vpp each)
module echelon_eye_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] trim,
    input  logic       trim_search,
    output logic [9:0] dout,
    output logic       ready,
    output logic       late,
    output logic [6:0] loops
);

  logic       sample;
  logic       toprst;
  logic       en;
  logic       force_decision;
  logic [9:0] b;
  logic       done;
  logic       dec;
  logic       loop;
  logic [3:0] trial_loops;
  real        held_p;
  real        held_n;
  real        top_p;
  real        top_n;
  real        gain_p;
  real        gain_n;
  real        trim_step_mv;
  real        trim_v;
  real        comparator_v;
  logic [6:0] loop_sum;
  int         trials;

  initial begin
    trim_step_mv = model_params::value("trim_step_mv");
    loops    = '0;
    loop_sum = '0;
    trials   = 0;
  end

  echelon_eye_logic logic_core (
      .clk           (clk),
      .rst_n         (rst_n),
      .done          (done),
      .dec           (dec),
      .loop          (loop),
      .sample        (sample),
      .toprst        (toprst),
      .en            (en),
      .force_decision(force_decision),
      .b             (b),
      .dout          (dout),
      .ready         (ready),
      .late          (late)
  );

  // sampling
  sampler_model #(.SIDE("p")) sampler_p (.vin(vinp), .toprst(toprst), .held(held_p));
  sampler_model #(.SIDE("n")) sampler_n (.vin(vinn), .toprst(toprst), .held(held_n));

  // arrays
  cdac_model #(.NEGATIVE(1'b0)) cdac_p (.held(held_p), .sample(sample), .b(b), .top(top_p), .gain(gain_p));
  cdac_model #(.NEGATIVE(1'b1)) cdac_n (.held(held_n), .sample(sample), .b(b), .top(top_n), .gain(gain_n));

  // trim, referred to the input and carried to the top plates by the arrays' gain
  always @(trim or trim_search or gain_p or gain_n or trim_step_mv) begin
    trim_v = (gain_p + gain_n) / 2.0 * ((real'(trim) - 31.5) + (trim_search ? 0.5 : 0.0)) * trim_step_mv * 1.0e-3;
  end

  assign comparator_v = top_n - top_p + trim_v;

  vco_comparator_model comparator (
      .vin           (comparator_v),
      .en            (en),
      .force_decision(force_decision),
      .done          (done),
      .dec           (dec),
      .loop          (loop),
      .loops         (trial_loops)
  );

  // loop count of the last conversion
  always @(negedge toprst) begin
    loop_sum = '0;
    trials   = 0;
  end

  always @(negedge en) begin
    loop_sum = loop_sum + 7'(trial_loops);
    trials++;
    if (trials == 10) begin
      loops = loop_sum;
    end
  end

endmodule
