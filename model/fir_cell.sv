// ============================================================================
// fir_cell.sv  Numerator FIR cell as charge transfers per phase
// ============================================================================

`timescale 1ns/1ps

module fir_cell #(
  // Transfer ratios, signed where a branch is cross-coupled
  parameter real C10_C11 = 1.0,
  parameter real C11_C12 = 1.0,
  parameter real C12_C13 = 1.0,
  parameter real C13_C22 = 1.0,
  parameter real C20_C22 = 1.0,
  parameter real C21_C22 = 1.0,

  // Feedback factor of the transfer in each phase
  parameter real BETA1 = 0.4,
  parameter real BETA2 = 0.5,
  parameter real BETA3 = 0.5,
  parameter real BETA4 = 0.5,

  // OTA gain over output swing (table file) and settling time constant (ns)
  parameter string GAIN_CURVE = "",
  parameter real   TAU        = 1.0e-3
) (
  input  logic p1,
  input  logic p2,
  input  logic p3,
  input  logic p4,
  input  logic clear,
  input  real  in,
  output real  out
);

  `include "ota_transfer.svh"

  localparam realtime SAMPLE_DELAY = 0.1;

  // Charge held on each capacitor, as the voltage it was taken at
  real v10 = 0.0, v11 = 0.0, v12 = 0.0, v13 = 0.0, v20 = 0.0, v21 = 0.0;
  realtime rise1, rise2, rise3, rise4;

  initial out = 0.0;

  // Reset and power-down empty every capacitor
  always @(posedge clear) begin
    out = 0.0;
    v10 = 0.0;
    v11 = 0.0;
    v12 = 0.0;
    v13 = 0.0;
    v20 = 0.0;
    v21 = 0.0;
  end

  always @(posedge p1) rise1 = $realtime;
  always @(posedge p2) rise2 = $realtime;
  always @(posedge p3) rise3 = $realtime;
  always @(posedge p4) rise4 = $realtime;

  // Phase 1: C13, C20 and C21 dump into C22, C10 samples the input
  always @(negedge p1)
    out = clear ? 0.0 : transfer(C13_C22 * v13 + C20_C22 * v20 + C21_C22 * v21, BETA1, out,
                                 $realtime - rise1);

  // The sampling switch opens as phase 1 ends, once the cell ahead has made
  // its own phase-1 transfer, so the input is taken just after that edge.
  always @(negedge p1) #(SAMPLE_DELAY) v10 = in;

  // Phase 2: C12 dumps into C13, C22 is reset
  always @(negedge p2) begin
    out = clear ? 0.0 : transfer(C12_C13 * v12, BETA2, out, $realtime - rise2);
    v13 = out;
  end

  // Phase 3: C11 dumps into C12, C21 samples the output
  always @(negedge p3) begin
    out = clear ? 0.0 : transfer(C11_C12 * v11, BETA3, out, $realtime - rise3);
    v12 = out;
    v21 = out;
  end

  // Phase 4: C10 dumps into C11, C20 samples the output
  always @(negedge p4) begin
    out = clear ? 0.0 : transfer(C10_C11 * v10, BETA4, out, $realtime - rise4);
    v11 = out;
    v20 = out;
  end

endmodule
