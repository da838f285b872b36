`timescale 1ns/1ps

module tb_logic #(
  parameter int FCW_INT  = 24,
  parameter int FCW_FRAC = 1258291,
  parameter int MODE     = 0,
  parameter int CYCLES   = 20000
);

  logic       lag = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] ratio, sel;

  atrova_logic #(.FCW_INT(FCW_INT), .FCW_FRAC(FCW_FRAC), .MODE(MODE)) dut (
    .lag   (lag),
    .rst_n (rst_n),
    .ratio (ratio),
    .sel   (sel)
  );

  lag_monitor #(.FCW_INT(FCW_INT), .FCW_FRAC(FCW_FRAC), .MODE(MODE)) monitor (
    .lag   (lag),
    .rst_n (rst_n),
    .ratio (ratio),
    .sel   (sel)
  );

  initial begin
    #1 rst_n = 1'b0;
    #24 monitor.check_reset();
    rst_n = 1'b1;
    repeat (CYCLES) begin
      #9.2 lag = 1'b1;
      #0.8 lag = 1'b0;
    end
    #5 monitor.finish();
  end

endmodule
