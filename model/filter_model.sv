// ============================================================================
// filter_model.sv  Channel filter as real-number cells
// ============================================================================

`timescale 1ns/1ps

// Ratios and feedback factors below are those of the implemented unit counts
// with an ideal OTA. A bench that has block runs overrides them per corner.

module filter_model (
  input  logic       p1,
  input  logic       p2,
  input  logic       p3,
  input  logic       p4,
  input  logic       cmrst,
  input  logic       bias_en,
  input  logic [3:0] trim,
  input  real        vin,
  output real        vout
);

  logic clear;
  real  x1, x3, x4, x2, d;

  assign clear = cmrst | ~bias_en;

  // Numerator cascade, order 1, 3, 4, 2
  fir_cell #(.C10_C11(-5.0 / 5.0), .C11_C12(5.0 / 5.0), .C12_C13(5.0 / 5.0),
             .C13_C22(5.0 / 8.0), .C20_C22(-1.0 / 8.0), .C21_C22(4.0 / 8.0),
             .BETA1(8.0 / 18.0), .BETA2(5.0 / 10.0), .BETA3(5.0 / 10.0), .BETA4(5.0 / 10.0))
    cell1 (.p1, .p2, .p3, .p4, .clear, .in(vin), .out(x1));

  fir_cell #(.C10_C11(4.0 / 4.0), .C11_C12(4.0 / 8.0), .C12_C13(8.0 / 6.0),
             .C13_C22(6.0 / 16.0), .C20_C22(4.0 / 16.0), .C21_C22(9.0 / 16.0),
             .BETA1(16.0 / 35.0), .BETA2(6.0 / 14.0), .BETA3(8.0 / 12.0), .BETA4(4.0 / 8.0))
    cell3 (.p1, .p2, .p3, .p4, .clear, .in(x1), .out(x3));

  fir_cell #(.C10_C11(2.0 / 2.0), .C11_C12(2.0 / 3.0), .C12_C13(3.0 / 3.0),
             .C13_C22(3.0 / 6.0), .C20_C22(2.0 / 6.0), .C21_C22(2.0 / 6.0),
             .BETA1(6.0 / 13.0), .BETA2(3.0 / 6.0), .BETA3(3.0 / 5.0), .BETA4(2.0 / 4.0))
    cell4 (.p1, .p2, .p3, .p4, .clear, .in(x3), .out(x4));

  fir_cell #(.C10_C11(3.0 / 3.0), .C11_C12(3.0 / 3.0), .C12_C13(3.0 / 3.0),
             .C13_C22(3.0 / 9.0), .C20_C22(3.0 / 9.0), .C21_C22(5.0 / 9.0),
             .BETA1(9.0 / 20.0), .BETA2(3.0 / 6.0), .BETA3(3.0 / 6.0), .BETA4(3.0 / 6.0))
    cell2 (.p1, .p2, .p3, .p4, .clear, .in(x4), .out(x2));

  // Pole loop, Y = (Cn/Cf) X - (Cd/Cf) D with D = F(z) Y
  summer #(.CN_CF(4.0 / 4.0), .CD_CF(4.0 / 4.0), .BETA(4.0 / 12.0))
    summer (.p1, .p2, .p3, .clear, .x(x2), .d(d), .out(vout));

  den_cell #(.C10_C12(10.0 / 10.0), .C12_C13(10.0 / 8.0), .C13_C22(8.0 / 13.0),
             .C21_C22(-7.0 / 13.0), .BETA1(13.0 / 28.0), .BETA2(8.0 / 18.0), .BETA4(10.0 / 20.0))
    cell5 (.p1, .p2, .p3, .p4, .clear, .trim, .in(vout), .out(d));

endmodule
