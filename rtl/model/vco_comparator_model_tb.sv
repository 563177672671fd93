`timescale 1ns / 1ps

// The comparator model with the loop counter, one enable a line of +inputs=FILE
// (input in mV); writes "input_mv decision_ns loops dec" for each.
module vco_comparator_model_tb;

  real        vin = 0.0;
  logic       en = 1'bx;
  logic       force_decision;
  logic       done;
  logic       dec;
  logic       loop;
  logic [3:0] loops;
  string      inputs_path;
  string      out_path;
  int         fd;
  int         out;
  real        input_mv;
  real        start_ns;

  vco_comparator_model comparator (
      .vin           (vin),
      .en            (en),
      .force_decision(force_decision),
      .done          (done),
      .dec           (dec),
      .loop          (loop),
      .loops         (loops)
  );

  loop_counter counter (
      .loop          (loop),
      .en            (en),
      .done          (done),
      .force_decision(force_decision)
  );

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("out=%s", out_path)) begin
      $fatal(1, "vco_comparator_model_tb: give +inputs=FILE +out=FILE");
    end
    fd  = $fopen(inputs_path, "r");
    out = $fopen(out_path, "w");
    if (fd == 0 || out == 0) begin
      $fatal(1, "vco_comparator_model_tb: cannot open %s or %s", inputs_path, out_path);
    end
    $fdisplay(out, "# input_mv decision_ns loops dec");
    // the counter clears on a falling EN, so EN starts unknown and falls
    #1 en = 1'b0;
    #10;
    while ($fscanf(fd, "%f", input_mv) == 1) begin
      vin = input_mv * 1.0e-3;
      #10;
      en       = 1'b1;
      start_ns = $realtime;
      fork
        @(posedge done);
        #94;
      join_any
      disable fork;
      if (done) begin
        $fdisplay(out, "%g %.3f %0d %0d", input_mv, $realtime - start_ns, loops, dec);
      end else begin
        $fdisplay(out, "%g late %0d 0", input_mv, loops);
      end
      #1;
      en = 1'b0;
      #30;
    end
    $fclose(out);
    $finish;
  end

endmodule
