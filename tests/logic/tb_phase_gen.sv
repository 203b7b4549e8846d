// ============================================================================
// tb_phase_gen.sv  Self-checking testbench of the phase generator
// ============================================================================

`timescale 1ns/10ps

module tb_phase_gen;

  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic en;
  wire  p1, p2, p3, p4, cmrst, bias_en, ready, sample;

  phase_gen dut (.*);

  // Filter model on the phases, at the mid trim code
  real vin = 0.0, vout;

  filter_model filter (.p1, .p2, .p3, .p4, .cmrst, .bias_en, .trim(4'd8), .vin, .vout);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.2f ns: %s", $realtime, what);
  endtask

  // Reference model
  // Phases and bias start at the second clock edge seen with en high, and
  // ready follows six edges later.
  int edges_since_en = 0;

  always @(posedge en) edges_since_en = 0;
  always @(posedge clk) if (en) edges_since_en++;

  function automatic logic [7:0] expected();
    int run_cycles;
    logic [3:0] phase;
    logic ready_expected;
    if (!en || edges_since_en < 2) return 8'b0;
    run_cycles     = edges_since_en - 2;
    phase          = 4'b0001 << (run_cycles % 4);
    ready_expected = run_cycles >= 6;
    // order: sample ready bias_en cmrst p4 p3 p2 p1
    return {phase[2] & ready_expected, ready_expected, 1'b1, ~ready_expected, phase[3:0]};
  endfunction

  wire [7:0] observed = {sample, ready, bias_en, cmrst, p4, p3, p2, p1};

  int sample_pulses_expected = 0;

  always @(posedge clk) begin
    #5;
    if (expected() & 8'h80) sample_pulses_expected++;
    if (observed !== expected())
      fail($sformatf("outputs %b, expected %b (edge %0d after en)", observed, expected(),
                     edges_since_en));
  end

  // Non-overlap
  always @(p1 or p2 or p3 or p4) begin
    #0.01;
    if ((p1 + p2 + p3 + p4) > 1) fail($sformatf("phases overlap %b", {p4, p3, p2, p1}));
  end

  // Phase width
  realtime rise_time [4];
  int      pulses    [4];

  for (genvar index = 0; index < 4; index++) begin : width_check
    wire phase = observed[index];
    always @(posedge phase) rise_time[index] = $realtime;
    always @(negedge phase)
      if (en) begin
        pulses[index]++;
        if ($realtime - rise_time[index] > PERIOD + 0.5 || $realtime - rise_time[index] < PERIOD - 4.0)
          fail($sformatf("p%0d high for %.2f ns", index + 1, $realtime - rise_time[index]));
      end
  end

  // Power-down
  int gated_edges_off = 0;
  always @(posedge dut.gclk) if (!en) gated_edges_off++;

  always @(negedge en) begin
    #1;
    if (observed !== 8'b0) fail($sformatf("outputs %b 1 ns after en fell", observed));
    if (vout != 0.0) fail($sformatf("filter output %g V 1 ns after en fell", vout));
  end

  always @(posedge ready)
    if (vout != 0.0) fail($sformatf("filter output %g V at release", vout));

  // ==========================================================================
  // Filtered tone against the ideal response
  // ==========================================================================
  // The input is a 200 kHz tone taken when phase 1 falls. The ideal H(z) at
  // trim code 8 runs as a difference equation on the same samples, and every
  // strobe from the 200th after release on must read its output.
  localparam real TONE      = 200.0e3;
  localparam real AMPLITUDE = 0.2;
  localparam int  SETTLE    = 200;
  localparam int  COMPARED  = 100;
  localparam real TOLERANCE = 1.0e-6;
  localparam real PI        = 3.14159265358979;
  localparam int  TAPS      = 13;

  real numerator [0:TAPS-1];
  real loop_first, loop_second;
  real history [0:TAPS-1];
  real ideal_out = 0.0, ideal_previous = 0.0, ideal_before = 0.0;

  // Numerator cells as (C10/C22) z^-1 (C20/C11 + (C21/C12) z^-1 + z^-2), order 1, 3, 4, 2
  task automatic numerator_cell(input real gain, input real first, input real second);
    real product [0:TAPS-1];
    for (int index = 0; index < TAPS; index++) product[index] = 0.0;
    for (int index = 0; index < TAPS - 3; index++) begin
      product[index+1] += gain * first  * numerator[index];
      product[index+2] += gain * second * numerator[index];
      product[index+3] += gain          * numerator[index];
    end
    for (int index = 0; index < TAPS; index++) numerator[index] = product[index];
  endtask

  initial begin
    for (int index = 0; index < TAPS; index++) begin
      numerator[index] = 0.0;
      history[index]   = 0.0;
    end
    numerator[0] = 1.0;
    numerator_cell(-5.0 / 8.0, -1.0 / 5.0, 4.0 / 5.0);
    numerator_cell(1.0 / 4.0, 1.0, 9.0 / 8.0);
    numerator_cell(1.0 / 3.0, 1.0, 2.0 / 3.0);
    numerator_cell(1.0 / 3.0, 1.0, 5.0 / 3.0);
    // Pole cell (C10/C22) z^-1 ((C21/C12) + z^-1), C21 at code 8, Cn = Cd = Cf
    loop_first  = (10.0 / 13.0) * (-7.0 / 10.0) * (0.96 + 8 * 0.08 / 15.0);
    loop_second = 10.0 / 13.0;
  end

  always @(negedge p1) begin
    vin = AMPLITUDE * $sin(2.0 * PI * TONE * $realtime * 1.0e-9);
    for (int index = TAPS - 1; index > 0; index--) history[index] = history[index-1];
    history[0] = vin;
    ideal_before   = ideal_previous;
    ideal_previous = ideal_out;
    ideal_out      = -loop_first * ideal_previous - loop_second * ideal_before;
    for (int index = 0; index < TAPS; index++) ideal_out += numerator[index] * history[index];
  end

  int strobes_since_release = 0, tone_compared = 0;
  real tone_error_max = 0.0;

  always @(negedge ready) strobes_since_release = 0;

  always @(negedge sample) begin
    #5;
    strobes_since_release++;
    if (strobes_since_release > SETTLE) begin
      tone_compared++;
      if ($abs(vout - ideal_out) > tone_error_max) tone_error_max = $abs(vout - ideal_out);
      if ($abs(vout - ideal_out) > TOLERANCE)
        fail($sformatf("filter output %.6f V, ideal %.6f V", vout, ideal_out));
    end
  end

  // Stimulus
  task automatic enable_at(input real offset, input int cycles);
    @(posedge clk);
    #(offset);
    en = 1'b1;
    repeat (cycles) @(posedge clk);
    #20;
    en = 1'b0;
    repeat (6) @(posedge clk);
  endtask

  int sample_pulses = 0;
  always @(posedge sample) sample_pulses++;

  // en starts unknown so that its first fall clears the flip-flops, as on silicon
  initial begin
    #1 en = 1'b0;
    repeat (6) @(posedge clk);
    enable_at(1.0, 24);
    enable_at(PERIOD - 1.0, 24);
    enable_at(PERIOD / 2 + 1.0, 11);
    enable_at(1.0, 3);
    enable_at(PERIOD - 1.0, 4 * (SETTLE + COMPARED) + 8);

    if (gated_edges_off != 0) fail($sformatf("%0d gated clock edges with en low", gated_edges_off));
    for (int index = 0; index < 4; index++)
      if (pulses[index] < 12) fail($sformatf("only %0d pulses of p%0d", pulses[index], index + 1));
    if (sample_pulses != sample_pulses_expected || sample_pulses == 0)
      fail($sformatf("%0d sample pulses, expected %0d", sample_pulses, sample_pulses_expected));
    if (tone_compared < COMPARED)
      fail($sformatf("%0d tone samples compared, %0d needed", tone_compared, COMPARED));
    $display("tone samples compared %0d, largest error %.3g V", tone_compared, tone_error_max);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
