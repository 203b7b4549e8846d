// ============================================================================
// phase_gen.sv  Clock gate, four-phase generator, wake-up sequencer
// ============================================================================

module phase_gen (
  input  logic clk,
  input  logic en,
  output logic p1,
  output logic p2,
  output logic p3,
  output logic p4,
  output logic cmrst,
  output logic bias_en,
  output logic ready,
  output logic sample
);

  localparam int GAP_CELLS = 5;

  // Clock gate
  logic gclk;

  (* keep *)
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(en));

  // Enable synchroniser
  logic sync_first, run;

  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      sync_first <= 1'b0;
      run        <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run        <= sync_first;
    end

  // Phase state and wake-up count
  // Gray sequence 00, 01, 11, 10 selects p1, p2, p3, p4, so one bit moves per edge.
  logic [1:0] phase;
  logic       wrapped, released;

  always_ff @(posedge gclk or negedge en)
    if (!en) begin
      phase    <= 2'b00;
      wrapped  <= 1'b0;
      released <= 1'b0;
    end else if (run) begin
      phase    <= {phase[0], ~phase[1]};
      wrapped  <= wrapped | (phase == 2'b10);
      released <= released | (wrapped & phase == 2'b01);
    end

  // Non-overlap delay
  // Each phase bit is delayed by a chain of kit delay cells. A phase is high only
  // while the live and the delayed state both select it, so it falls at the clock
  // edge and the next one rises one chain delay later.
  logic [1:0] phase_late;

  for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : gap_chain
    logic [GAP_CELLS:0] tap;
    assign tap[0] = phase[bit_index];
    for (genvar stage = 0; stage < GAP_CELLS; stage++) begin : stage_cell
      (* keep *)
      sg13g2_dlygate4sd3_1 delay_cell (.X(tap[stage+1]), .A(tap[stage]));
    end
    assign phase_late[bit_index] = tap[GAP_CELLS];
  end

  // Phase decode
  function automatic logic [3:0] decode(input logic [1:0] state);
    decode = {state == 2'b10, state == 2'b11, state == 2'b01, state == 2'b00};
  endfunction

  logic [3:0] phases;
  assign phases = {4{run}} & decode(phase) & decode(phase_late);

  assign p1 = phases[0];
  assign p2 = phases[1];
  assign p3 = phases[2];
  assign p4 = phases[3];

  // Sequencer outputs
  assign bias_en = run;
  assign cmrst   = run & ~released;
  assign ready   = released;
  assign sample  = phases[2] & released;

endmodule
