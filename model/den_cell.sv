// ============================================================================
// den_cell.sv  Pole cell with the C21 trim bank
// ============================================================================

`timescale 1ns/1ps

module den_cell #(
  // Transfer ratios at the nominal C21, signed where a branch is cross-coupled
  parameter real C10_C12 = 1.0,
  parameter real C12_C13 = 1.0,
  parameter real C13_C22 = 1.0,
  parameter real C21_C22 = -1.0,

  // C21 trim bank, fixed part and step per code as shares of the nominal C21
  parameter real TRIM_BOTTOM = 0.96,
  parameter real TRIM_STEP   = 0.08 / 15.0,

  // Feedback factor of the transfer in each active phase
  parameter real BETA1 = 0.4,
  parameter real BETA2 = 0.4,
  parameter real BETA4 = 0.5,

  // OTA gain over output swing (table file) and settling time constant (ns)
  parameter string GAIN_CURVE = "",
  parameter real   TAU        = 1.0e-3
) (
  input  logic       p1,
  input  logic       p2,
  input  logic       p3,
  input  logic       p4,
  input  logic       clear,
  input  logic [3:0] trim,
  input  real        in,
  output real        out
);

  `include "ota_transfer.svh"

  localparam realtime SAMPLE_DELAY = 0.1;

  real v10 = 0.0, v12 = 0.0, v13 = 0.0, v21 = 0.0;
  real c21_share;
  realtime rise1, rise2, rise4;

  initial out = 0.0;

  assign c21_share = TRIM_BOTTOM + TRIM_STEP * trim;

  // Reset and power-down empty every capacitor
  always @(posedge clear) begin
    out = 0.0;
    v10 = 0.0;
    v12 = 0.0;
    v13 = 0.0;
    v21 = 0.0;
  end

  always @(posedge p1) rise1 = $realtime;
  always @(posedge p2) rise2 = $realtime;
  always @(posedge p4) rise4 = $realtime;

  // Phase 1: C13 and C21 dump into C22, which is D for the summer
  always @(negedge p1)
    out = clear ? 0.0 : transfer(C13_C22 * v13 + c21_share * C21_C22 * v21, BETA1, out,
                                 $realtime - rise1);

  // Phase 2: C12 dumps into C13, C22 is reset
  always @(negedge p2) begin
    out = clear ? 0.0 : transfer(C12_C13 * v12, BETA2, out, $realtime - rise2);
    v13 = out;
  end

  // Phase 3: C10 samples Y as the summer ends its transfer, the output rests
  always @(posedge p3) out = 0.0;
  always @(negedge p3) #(SAMPLE_DELAY) v10 = in;

  // Phase 4: C10 dumps into C12, C21 samples the output
  always @(negedge p4) begin
    out = clear ? 0.0 : transfer(C10_C12 * v10, BETA4, out, $realtime - rise4);
    v12 = out;
    v21 = out;
  end

endmodule
