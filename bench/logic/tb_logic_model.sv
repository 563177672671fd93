`timescale 1ns / 1ps

module tb_logic_model;

  localparam real PERIOD = 62.5;
  localparam real CONVERSION = 32 * PERIOD;
  localparam real LSB = 1.6 / 1024;
  localparam real VCM = 0.6;
  localparam int TRIM_CODE = 32;
  // two edges of the reset synchroniser, then cycles 30 to 29 of the first conversion
  localparam int RELEASE_TO_READY = 34;

  real        vinp;
  real        vinn;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] trim = 6'(TRIM_CODE);
  logic       trim_search = 1'b0;
  logic [9:0] dout;
  logic       ready;
  logic       late;
  logic [6:0] loops;

  echelon_eye_model dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic apply(input real volts);
    vinp = VCM + volts / 2.0;
    vinn = VCM - volts / 2.0;
  endtask

  function automatic real centre(input int code);
    return (code + 0.5 - 512) * LSB;
  endfunction

  function automatic int ideal(input real volts);
    int code;
    code = $rtoi($floor(volts / LSB + 512.0));
    return code < 0 ? 0 : (code > 1023 ? 1023 : code);
  endfunction

  // ready: one clk cycle high, one pulse every conversion
  int   high_edges = 0;
  int   pulses = 0;
  real  last_rise = -1.0;

  always @(posedge clk) begin
    #1;
    if (ready === 1'b1) begin
      high_edges++;
    end else if (high_edges > 0) begin
      check(high_edges == 1, $sformatf("ready high for %0d clk cycles", high_edges));
      high_edges = 0;
    end
  end

  always @(posedge ready) begin
    pulses++;
    if (last_rise >= 0.0) begin
      check($abs($realtime - last_rise - CONVERSION) < 1.0,
            $sformatf("ready %0.1f ns after the one before, not %0.1f", $realtime - last_rise, CONVERSION));
    end
    last_rise = $realtime;
  end

  task automatic next_ready(output bit seen);
    seen = 1'b0;
    fork
      begin
        @(posedge ready);
        seen = 1'b1;
      end
      #(2 * CONVERSION + PERIOD);
    join_any
    disable fork;
    check(seen, "no ready within two conversions");
    #1;
  endtask

  // the result of the conversion in progress, read after its ready
  task automatic result(input real volts, input bit expect_late, input bit exact = 1'b0);
    bit seen;
    int want;
    next_ready(seen);
    if (!seen) return;
    want = ideal(volts);
    $display("%0.5f V: code %0d, ideal %0d, late %b", volts, dout, want, late);
    if (exact) begin
      check(dout === 10'(want), $sformatf("%0.4f V gave %0d, expected %0d", volts, dout, want));
    end else if (!expect_late) begin
      check(!$isunknown(dout) && int'(dout) - want <= 1 && want - int'(dout) <= 1,
            $sformatf("%0.4f V gave %0d, ideal %0d", volts, dout, want));
    end
    check(late === expect_late, $sformatf("late %b after %0.4f V, expected %b", late, volts, expect_late));
  endtask

  // called just after a ready, while the next conversion tracks
  task automatic convert(input real volts, input bit expect_late, input bit exact = 1'b0);
    apply(volts);
    result(volts, expect_late, exact);
  endtask

  task automatic first_conversion(input real volts, input bit expect_late);
    apply(volts);
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    result(volts, expect_late);
  endtask

  task automatic check_reset_values(input string where);
    check(dout === 10'd0 && ready === 1'b0 && late === 1'b0,
          $sformatf("dout %b, ready %b, late %b %s", dout, ready, late, where));
    check(dut.logic_core.en === 1'b0 && dut.logic_core.sample === 1'b1 && dut.logic_core.toprst === 1'b1 &&
          dut.logic_core.b === 10'd0 && dut.logic_core.force_decision === 1'b0,
          $sformatf("en %b, sample %b, toprst %b, b %b, force %b %s", dut.logic_core.en, dut.logic_core.sample,
                    dut.logic_core.toprst, dut.logic_core.b, dut.logic_core.force_decision, where));
  endtask

  // reset in the middle of a trial, away from any clock edge, then a clean conversion
  task automatic reset_mid_conversion(input real after);
    int  edges;
    bit  seen;
    seen = 1'b0;
    fork
      begin
        wait (dut.logic_core.en === 1'b1);
        seen = 1'b1;
      end
      #(CONVERSION);
    join_any
    disable fork;
    check(seen, "no trial within a conversion");
    #(PERIOD / 4);
    rst_n     = 1'b0;
    last_rise = -1.0;
    #1;
    check_reset_values("1 ns after reset mid-trial");
    repeat (3) @(posedge clk);
    #1;
    check_reset_values("held in reset");

    apply(after);
    @(negedge clk);
    rst_n    = 1'b1;
    edges    = 0;
    seen     = 1'b0;
    fork
      forever begin
        @(posedge clk);
        edges++;
      end
      begin
        @(posedge ready);
        seen = 1'b1;
      end
      #(2 * CONVERSION + PERIOD);
    join_any
    disable fork;
    check(seen && edges == RELEASE_TO_READY,
          $sformatf("first ready %0d rising edges after release, expected %0d", edges, RELEASE_TO_READY));
    #1;
    $display("%0.5f V: code %0d, ideal %0d, late %b", after, dout, ideal(after), late);
    check(!$isunknown(dout) && int'(dout) - ideal(after) <= 1 && ideal(after) - int'(dout) <= 1,
          $sformatf("%0.4f V after reset gave %0d, ideal %0d", after, dout, ideal(after)));
    check(late === 1'b0, "late set on the conversion after reset");
  endtask

  // codes across the range on the nominal parameters
  task automatic nominal();
    int codes[] = '{4, 150, 300, 450, 575, 700, 870, 1019, 511, 512, 0, 1023, 341, 682};
    first_conversion(centre(codes[0]), 1'b0);
    for (int k = 1; k < codes.size(); k++) begin
      convert(centre(codes[k]), 1'b0);
    end
    check(pulses == codes.size(), $sformatf("%0d ready pulses for %0d conversions", pulses, codes.size()));

    reset_mid_conversion(centre(222));
    convert(centre(801), 1'b0);
  endtask

  // rings whose first loop closes after the slot: near balance no trial decides,
  // while an input beyond full scale still decides every trial at once
  task automatic starved();
    first_conversion(centre(300), 1'b1);
    convert(0.85, 1'b0, 1'b1);
    convert(centre(300), 1'b1);
    convert(-0.85, 1'b0, 1'b1);
    convert(centre(700), 1'b1);
    check(pulses == 5, $sformatf("%0d ready pulses for 5 starved conversions", pulses));
  endtask

  initial begin
    if ($test$plusargs("starved")) begin
      starved();
    end else begin
      nominal();
    end
    $display("logic bench: %0d checks, %0d failed", checks, failures);
    $finish;
  end

endmodule
