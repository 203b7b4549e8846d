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

    if (gated_edges_off != 0) fail($sformatf("%0d gated clock edges with en low", gated_edges_off));
    for (int index = 0; index < 4; index++)
      if (pulses[index] < 12) fail($sformatf("only %0d pulses of p%0d", pulses[index], index + 1));
    if (sample_pulses != sample_pulses_expected || sample_pulses == 0)
      fail($sformatf("%0d sample pulses, expected %0d", sample_pulses, sample_pulses_expected));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
