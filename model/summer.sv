// ============================================================================
// summer.sv  Output summer of the pole loop
// ============================================================================

`timescale 1ns/1ps

module summer #(
  parameter real CN_CF = 1.0,
  parameter real CD_CF = 1.0,
  parameter real BETA  = 0.33,

  // Share of the previous output carried into the next transfer past the
  // phase-1 reset, negative where the reset takes away more than it held
  parameter real CARRY = 0.0,

  // OTA gain over output swing (table file) and settling time constant (ns)
  parameter string GAIN_CURVE = "",
  parameter real   TAU        = 1.0e-3
) (
  input  logic p1,
  input  logic p2,
  input  logic p3,
  input  logic clear,
  input  real  x,
  input  real  d,
  output real  out
);

  `include "ota_transfer.svh"

  localparam realtime SAMPLE_DELAY = 0.1;

  real vn = 0.0, vd = 0.0, held = 0.0;
  realtime rise2;

  initial out = 0.0;

  // Reset and power-down empty every capacitor
  always @(posedge clear) begin
    out = 0.0;
    vn = 0.0;
    vd = 0.0;
    held = 0.0;
  end

  // Phase 1: Cn and Cd sample X and D while Cf and the output are reset
  always @(posedge p1) begin
    held = out;
    out  = 0.0;
  end
  always @(negedge p1) #(SAMPLE_DELAY) begin
    vn = x;
    vd = d;
  end
  always @(posedge p2) rise2 = $realtime;

  // Phases 2 and 3: one transfer into Cf, Y = (Cn/Cf) X - (Cd/Cf) D
  always @(negedge p3)
    out = clear ? 0.0 : transfer(CN_CF * vn - CD_CF * vd + CARRY * held, BETA, 0.0,
                                 $realtime - rise2);

endmodule
