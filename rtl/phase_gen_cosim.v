`timescale 1ns/1ps
// ============================================================================
// phase_gen_cosim.v  Phase generator gate netlist under d_cosim
// ============================================================================

// The timescale comes first, because a module without one runs in seconds
// under d_cosim and its outputs never move.

module phase_gen_cosim (
  input  clk,
  input  en,
  input  supply_up,
  input  slow,
  input  fast,
  input  cold,
  output p1,
  output p2,
  output p3,
  output p4,
  output cmrst,
  output bias_en,
  output ready,
  output sample
);

  phase_gen logic_core (
    .clk(clk), .en(en), .p1(p1), .p2(p2), .p3(p3), .p4(p4),
    .cmrst(cmrst), .bias_en(bias_en), .ready(ready), .sample(sample)
  );

  // Corner delays
  // The kit cell models carry zero delays. The corner's SDF is annotated once
  // the supply is up, because the corner inputs are bridged from it. en holds
  // every flip-flop in reset until then.
  string folder, corner;

  initial begin : annotate
    if (!$value$plusargs("sdf_dir:%s", folder)) begin
      $display("phase_gen_cosim: no +sdf_dir: argument");
      $finish;
    end
    wait (supply_up === 1'b1);

    // The corner bits move with supply_up, so they are read a picosecond later.
    #0.001;
    if (slow === 1'b1 && cold === 1'b1)
      corner = "slow_cold";
    else if (slow === 1'b1)
      corner = "slow_hot";
    else if (fast === 1'b1)
      corner = "fast_hot";
    else
      corner = "typical";
    $display("phase_gen_cosim: %0s delays at %0t", corner, $time);
    $sdf_annotate({folder, "/", corner, ".sdf"}, logic_core);
  end

endmodule
