`timescale 1ns/1ps

// the product's logic twice, at the word before and after a step; the second runs from its
// own reset once the step is taken, so its modulator starts afresh as after a retarget
module model_logic #(
  parameter int FCW_INT   = 24,
  parameter int FCW_FRAC  = 1258291,
  parameter int STEP_INT  = 26,
  parameter int STEP_FRAC = 2936013,
  parameter int MODE      = 0
) (
  input  logic       lag,
  input  logic       rst_n,
  input  logic       step,
  output logic [3:0] ratio,
  output logic [3:0] sel
);

  logic [3:0] ratio_before, sel_before, ratio_after, sel_after;
  logic       stepped;

  // taken at the falling edge of lag, where the selects may move
  always_ff @(negedge lag or negedge rst_n)
    if (!rst_n)
      stepped <= 1'b0;
    else if (step)
      stepped <= 1'b1;

  atrova_logic #(.FCW_INT(FCW_INT), .FCW_FRAC(FCW_FRAC), .MODE(MODE)) word_before (
    .lag   (lag),
    .rst_n (rst_n),
    .ratio (ratio_before),
    .sel   (sel_before)
  );

  atrova_logic #(.FCW_INT(STEP_INT), .FCW_FRAC(STEP_FRAC), .MODE(MODE)) word_after (
    .lag   (lag),
    .rst_n (rst_n && stepped),
    .ratio (ratio_after),
    .sel   (sel_after)
  );

  assign ratio = stepped ? ratio_after : ratio_before;
  assign sel   = stepped ? sel_after : sel_before;

endmodule
