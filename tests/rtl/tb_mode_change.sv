`timescale 1ns/1ps

module tb_mode_change #(
  parameter int FCW_INT    = 24,
  parameter int FCW_FRAC   = 1258291,
  parameter int CYCLES     = 400,
  parameter int RESTART_AT = 0
);

  logic        lag = 1'b0;
  logic        rst_n = 1'b1;
  logic        request = 1'b0;
  logic        next_mode = 1'b0;
  logic        next_restart = 1'b0;
  logic        acknowledge;
  logic        run;
  logic [1:0]  scale;
  logic        mode;
  logic [4:0]  fcw_int;
  logic [21:0] fcw_frac;
  logic [3:0]  lag_gray;
  logic [3:0]  ratio, sel;
  logic [3:0]  ratio_taken;

  atrova_lag_control control (
    .lag          (lag),
    .rst_n        (rst_n),
    .request      (request),
    .next_run     (1'b1),
    .next_restart (next_restart),
    .next_mode    (next_mode),
    .next_int     (5'(FCW_INT)),
    .next_frac    (22'(FCW_FRAC)),
    .sel          (sel),
    .acknowledge  (acknowledge),
    .run          (run),
    .scale        (scale),
    .mode         (mode),
    .fcw_int      (fcw_int),
    .fcw_frac     (fcw_frac),
    .lag_gray     (lag_gray)
  );

  atrova_lag_domain lag_domain (
    .lag      (lag),
    .rst_n    (rst_n),
    .run      (run),
    .scale    (scale),
    .mode     (mode),
    .fcw_int  (fcw_int),
    .fcw_frac (fcw_frac),
    .ratio    (ratio),
    .sel      (sel)
  );

  // a change of mode every 97 edges, each a new request once the last is acknowledged
  task automatic pulse(input int index);
    string used;
    #4.2 lag = 1'b1;
    #1 ratio_taken = ratio;
    used = $sformatf("scale=%0d mode=%b run=%b", scale, mode, run);
    #0.8 lag = 1'b0;
    #1 $display("update %0d ratio=%0d sel=%b %s", index, ratio_taken, sel, used);
    #2;
    if (index % 97 == 50 && request == acknowledge) begin
      next_mode = !next_mode;
      next_restart = RESTART_AT != 0 && index > RESTART_AT && !next_mode;
      request = !request;
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    request = 1'b1;
    for (int index = 0; index < CYCLES; index++)
      pulse(index);
    $display("done");
    $finish;
  end

endmodule
