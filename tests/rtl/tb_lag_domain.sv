`timescale 1ns/1ps

module tb_lag_domain #(
  parameter int FCW_INT  = 30,
  parameter int FCW_FRAC = 2936013,
  parameter int MODE     = 0,
  parameter int CYCLES   = 2000
);

  logic        lag = 1'b0;
  logic        rst_n = 1'b1;
  logic        mode = MODE[0];
  logic [4:0]  fcw_int = FCW_INT[4:0];
  logic [21:0] fcw_frac = FCW_FRAC[21:0];
  logic [3:0]  ratio, sel;

  atrova_lag_domain dut (
    .lag      (lag),
    .rst_n    (rst_n),
    .run      (1'b1),
    .scale    (2'b00),
    .mode     (mode),
    .fcw_int  (fcw_int),
    .fcw_frac (fcw_frac),
    .ratio    (ratio),
    .sel      (sel)
  );

  lag_monitor #(.FCW_INT(FCW_INT), .FCW_FRAC(FCW_FRAC), .MODE(MODE)) monitor (
    .lag   (lag),
    .rst_n (rst_n),
    .ratio (ratio),
    .sel   (sel)
  );

  task automatic pulses(input int count);
    repeat (count) begin
      #9.2 lag = 1'b1;
      #0.8 lag = 1'b0;
    end
  endtask

  // reset again mid-run, between lag pulses, and run from the start once more
  initial begin
    #1 rst_n = 1'b0;
    #24 monitor.check_reset();
    rst_n = 1'b1;
    pulses(37);
    #3 rst_n = 1'b0;
    #2 monitor.check_reset();
    monitor.cycles = 0;
    monitor.quarters = 0.0;
    #5 rst_n = 1'b1;
    pulses(CYCLES);
    #5 monitor.finish();
  end

endmodule
