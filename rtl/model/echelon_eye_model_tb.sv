`timescale 1ns / 1ps

// Drives the model with DC levels from a file (one differential level in volts a
// line, one conversion each) or with a sine, and writes "code loops late" for
// every conversion.
module echelon_eye_model_tb;

  localparam real CLOCK_NS = 62.5;
  localparam real CONVERSION_NS = 32 * CLOCK_NS;
  localparam real SINE_UPDATE_NS = 2.0;
  // TOPRST falls 11.5 cycles after READY rises
  localparam real SAMPLE_AFTER_READY_NS = 11.5 * CLOCK_NS;
  localparam real SINE_WINDOW_NS = 160.0;

  real        vinp;
  real        vinn;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] trim;
  logic       trim_search;
  logic [9:0] dout;
  logic       ready;
  logic       late;
  logic [6:0] loops;

  string      levels_path;
  string      out_path;
  int         out;
  int         code;
  int         search;
  int         sine_cycles;
  int         conversions;
  real        sine_amplitude_v;
  real        vcm_v;
  real        level[$];
  real        start_ns;
  bit         sine;

  echelon_eye_model dut (
      .vinp       (vinp),
      .vinn       (vinn),
      .clk        (clk),
      .rst_n      (rst_n),
      .trim       (trim),
      .trim_search(trim_search),
      .dout       (dout),
      .ready      (ready),
      .late       (late),
      .loops      (loops)
  );

  always #(CLOCK_NS / 2.0) clk = !clk;

  task automatic apply(input real differential_v);
    vinp = vcm_v + differential_v / 2.0;
    vinn = vcm_v - differential_v / 2.0;
  endtask

  function automatic void read_levels(input string path);
    int  fd, count, number;
    real value;
    string line, extra;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $fatal(1, "echelon_eye_model_tb: cannot open the levels file %s", path);
    end
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) begin
        break;
      end
      number++;
      count = $sscanf(line, "%f %s", value, extra);
      if (count == 1) begin
        level.push_back(value);
      end else if (count > 0 || $sscanf(line, "%s", extra) > 0) begin
        if (extra.len() == 0 || extra[0] != "#") begin
          $fatal(1, "echelon_eye_model_tb: %s:%0d: not one level in volts: %s", path, number, line);
        end
      end
    end
    $fclose(fd);
    if (level.size() == 0) begin
      $fatal(1, "echelon_eye_model_tb: no level in %s", path);
    end
  endfunction

  initial begin
    if (!$value$plusargs("out=%s", out_path) || !$value$plusargs("trim=%d", code) ||
        !$value$plusargs("search=%d", search) || !$value$plusargs("vcm=%f", vcm_v)) begin
      $fatal(1, "echelon_eye_model_tb: give +out=FILE +trim=CODE +search=0|1 +vcm=VOLTS");
    end
    if (code < 0 || code > 63 || search < 0 || search > 1) begin
      $fatal(1, "echelon_eye_model_tb: trim code %0d or search %0d out of range", code, search);
    end
    sine = $value$plusargs("sine_cycles=%d", sine_cycles);
    if (sine) begin
      if (!$value$plusargs("conversions=%d", conversions) || !$value$plusargs("sine_amplitude=%f", sine_amplitude_v)) begin
        $fatal(1, "echelon_eye_model_tb: a sine needs +conversions=N and +sine_amplitude=VOLTS");
      end
    end else begin
      if (!$value$plusargs("levels=%s", levels_path)) begin
        $fatal(1, "echelon_eye_model_tb: give +levels=FILE or +sine_cycles=N");
      end
      read_levels(levels_path);
      conversions = level.size();
    end
    trim        = 6'(code);
    trim_search = 1'(search);
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $fatal(1, "echelon_eye_model_tb: cannot write %s", out_path);
    end
    $fdisplay(out, "# code loops late");
    apply(sine ? 0.0 : level[0]);
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
  end

  // The sine is followed for 160 ns before each sampling instant and held in
  // between, which saves most of the events; that is over ten of the slowest
  // tracking time constants. The first conversion starts from reset and is not
  // recorded, and READY then marks the same point of every later conversion.
  initial begin
    #0;
    if (sine) begin
      @(posedge ready);
      start_ns = $realtime;
      forever begin
        #(SAMPLE_AFTER_READY_NS - SINE_WINDOW_NS);
        repeat (int'(SINE_WINDOW_NS / SINE_UPDATE_NS) + 4) begin
          apply(sine_amplitude_v * $sin(2.0 * 3.14159265358979 * sine_cycles * ($realtime - start_ns) /
                                        (conversions * CONVERSION_NS)));
          #(SINE_UPDATE_NS);
        end
        @(posedge ready);
      end
    end
  end

  // one record a conversion; the next level applies as tracking starts
  initial begin
    #0;
    if (sine) begin
      @(posedge ready);
    end
    for (int k = 0; k < conversions; k++) begin
      @(posedge ready);
      if (!sine && k + 1 < conversions) begin
        apply(level[k+1]);
      end
      #1;
      $fdisplay(out, "%0d %0d %0d", dout, loops, late);
    end
    $fclose(out);
    $finish;
  end

endmodule
