// ============================================================================
// tb_phase_gen_reset.sv  Unknown outputs after reset
// ============================================================================

`timescale 1ns/10ps

module tb_phase_gen_reset;

  localparam real PERIOD = 62.5;

  logic clk = 1'b0;
  logic en;
  wire  p1, p2, p3, p4, cmrst, bias_en, ready, sample;

  phase_gen dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [9:0] watched = {sample, ready, bias_en, cmrst, p4, p3, p2, p1, dut.gclk, en};
  logic [9:0] unknown = '0;

  // Only the 8 outputs and the gated clock are counted; en is the stimulus.
  task automatic scan();
    for (int index = 1; index < 10; index++)
      if (watched[index] === 1'bx || watched[index] === 1'bz) unknown[index] = 1'b1;
  endtask

  initial begin
    #1 en = 1'b0;
    repeat (3) @(posedge clk);
    #5 scan();

    @(negedge clk) en = 1'b1;
    repeat (16) begin
      @(posedge clk);
      #5 scan();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
