// ============================================================================
// tb_model.sv  Tone run of the filter model
// ============================================================================

`timescale 1ns/1ps

module tb_model;

  localparam real PERIOD = 62.5;
  localparam real GAP    = 2.0;
  localparam real PI     = 3.14159265358979;

  logic       p1 = 1'b0, p2 = 1'b0, p3 = 1'b0, p4 = 1'b0;
  logic [3:0] trim;
  real        vin = 0.0, vout;
  real        frequency, amplitude, onset = 0.0, rise = 0.0;
  int         samples, code, file;
  string      path;

  filter_model filter (.p1, .p2, .p3, .p4, .cmrst(1'b0), .bias_en(1'b1), .trim, .vin, .vout);

`ifdef MEASURED
  `include "filter_parameters.svh"
`endif

  // Input tone, taken when phase 1 falls
  // With +onset and +rise (ns) it starts as the whole-filter benches start it,
  // with a raised-cosine envelope.
  function automatic real envelope(input real now);
    if (now < onset) return 0.0;
    if (now < onset + rise) return 0.5 * (1.0 - $cos(PI * (now - onset) / rise));
    return 1.0;
  endfunction

  always @(negedge p1)
    vin = amplitude * envelope($realtime) * $sin(2.0 * PI * frequency * ($realtime - onset) * 1.0e-9);

  // Each phase falls on a clock edge and the next rises GAP later
  task automatic run_phase(input int index);
    #(GAP) {p4, p3, p2, p1} = 4'b0001 << index;
    #(PERIOD - GAP) {p4, p3, p2, p1} = 4'b0000;
  endtask

  initial begin
    if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("amplitude=%f", amplitude)
        || !$value$plusargs("samples=%d", samples) || !$value$plusargs("out=%s", path)) begin
      $display("tb_model: +frequency, +amplitude, +samples and +out are needed");
      $fatal(1);
    end
    if (!$value$plusargs("trim=%d", code)) code = 8;
    if ($value$plusargs("onset=%f", onset) != $value$plusargs("rise=%f", rise))
      $fatal(1, "tb_model: +onset and +rise go together");
    trim = code[3:0];
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_model: cannot write %s", path);

    repeat (samples) begin
      for (int index = 0; index < 4; index++) run_phase(index);
    end
    #10 $fclose(file);
    $finish;
  end

  // Output read 5 ns after the end of phase 3, as the next stage holds it
  always @(negedge p3) begin
    realtime strobe;
    strobe = $realtime;
    #5 $fdisplay(file, "%.12e %.15e", strobe * 1.0e-9, vout);
  end

endmodule
