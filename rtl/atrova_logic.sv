`timescale 1ns/1ps

// simulation top only, left out of synthesis so that read_slang never takes it as the top
`ifndef SYNTHESIS

module atrova_logic #(
  parameter int FCW_INT  = 24,
  parameter int FCW_FRAC = 1258291,
  parameter int MODE     = 0
) (
  input  logic       lag,
  input  logic       rst_n,
  output logic [3:0] ratio,
  output logic [3:0] sel
);

  atrova_lag_domain lag_domain (
    .lag      (lag),
    .rst_n    (rst_n),
    .run      (1'b1),
    .scale    (2'b00),
    .mode     (MODE[0]),
    .fcw_int  (FCW_INT[4:0]),
    .fcw_frac (FCW_FRAC[21:0]),
    .ratio    (ratio),
    .sel      (sel)
  );

endmodule

`endif
