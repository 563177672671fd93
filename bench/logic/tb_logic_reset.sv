`timescale 1ns / 1ps

module tb_logic_reset;

  localparam real PERIOD = 62.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       done = 1'b0;
  logic       dec = 1'b0;
  logic       loop = 1'b0;
  logic       sample;
  logic       toprst;
  logic       en;
  logic       force_decision;
  logic [9:0] b;
  logic [9:0] dout;
  logic       ready;
  logic       late;

  echelon_eye_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int passed = 0;
  int failed = 0;

  // every output bit that has been x or z at a check since reset
  localparam int OUTPUT_BITS = 26;
  logic [OUTPUT_BITS-1:0] unknown_bits = '0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string where);
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {sample, toprst, en, force_decision, b, dout, ready, late};
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
    end
    check(!$isunknown(outputs), $sformatf("unknown output %b %s", outputs, where));
  endtask

  task automatic check_reset_state(input string where);
    check_known(where);
    check({sample, toprst, en, force_decision, b, dout, ready, late} ===
          {1'b1, 1'b1, 1'b0, 1'b0, 10'd0, 10'd0, 1'b0, 1'b0},
          $sformatf("outputs not at their reset values %s", where));
  endtask

  // comparator that decides 20 ns after en, always above the trial
  always @(posedge en) begin
    #20;
    if (en) begin
      dec  = 1'b1;
      done = 1'b1;
    end
  end

  always @(negedge en) begin
    #2;
    done = 1'b0;
    dec  = 1'b0;
  end

  int ready_pulses = 0;
  always @(posedge ready) ready_pulses++;

  initial begin
    // held in reset from time zero
    repeat (4) @(posedge clk);
    #1;
    check_reset_state("in reset");

    // release between edges, which the synchroniser holds off for two rising edges
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    check_reset_state("just after release");
    repeat (2) begin
      @(posedge clk);
      #1;
      check_reset_state("while the release synchronises");
    end

    // two conversions with every output known at every edge
    repeat (128) begin
      @(clk);
      #1;
      check_known("after release");
    end
    check(ready_pulses == 2, $sformatf("%0d ready pulses in two conversions", ready_pulses));
    check(dout === 10'h3ff, $sformatf("dout %b with dec held high", dout));

    // asynchronous assertion in the middle of a trial, away from any clock edge
    wait (en);
    #10;
    rst_n = 1'b0;
    #1;
    check_reset_state("1 ns after assertion mid-trial");
    repeat (3) @(posedge clk);
    #1;
    check_reset_state("held in reset");

    $display("unknown outputs: %0d", $countones(unknown_bits));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #20000;
    check(1'b0, "bench timed out");
    $display("unknown outputs: %0d", $countones(unknown_bits));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
