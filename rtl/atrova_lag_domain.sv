`timescale 1ns/1ps

module atrova_lag_domain (
  input  logic        lag,
  input  logic        rst_n,
  input  logic        run,
  input  logic [1:0]  scale,
  input  logic        mode,
  input  logic [4:0]  fcw_int,
  input  logic [21:0] fcw_frac,
  output logic [3:0]  ratio,
  output logic [3:0]  sel
);

  logic signed [5:0] step;
  logic        [21:0] frac;
  logic signed [8:0] request;
  logic signed [8:0] divide;
  logic signed [8:0] divide_word;
  logic              last;
  logic              running;
  logic        [3:0] ratio_next;
  logic        [3:0] ratio_word;
  logic        [3:0] ratio_run;

  // averaging feeds four times the fraction to a quarter-step quantizer
  assign frac = mode ? fcw_frac : {fcw_frac[19:0], 2'b00};

  atrova_modulator modulator (
    .clk   (lag),
    .rst_n (rst_n),
    .run   (run),
    .scale (scale),
    .frac  (frac),
    .step  (step)
  );

  // total request, in quarter periods (averaging) or periods (fallback)
  assign request = mode ? $signed({4'd0, fcw_int}) + step
                        : $signed({2'd0, fcw_int, fcw_frac[21:20]}) + step;

  atrova_dwa dwa (
    .clk    (lag),
    .rst_n  (rst_n),
    .run    (run),
    .enable (!mode),
    .ones   (request[1:0]),
    .last   (last),
    .sel    (sel)
  );

  assign divide = mode ? request : (request >>> 2) + $signed({8'd0, last});
  assign divide_word = $signed({4'd0, fcw_int});

  function automatic logic [3:0] saturate(input logic signed [8:0] value);
    if (value < 9'sd16)
      return 4'd0;
    else if (value > 9'sd31)
      return 4'd15;
    else
      return value[3:0];
  endfunction

  // while stopped the divider runs at 16 for the band search
  assign ratio_next = run ? saturate(divide) : 4'd0;
  assign ratio_word = run ? saturate(divide_word) : 4'd0;

  // the word's integer part holds the divider until the first lag edge. The ratio is taken on the
  // rising edge of lag: its value (from the state of the last falling edge) is the one the falling
  // edge would take, and it reaches the divider's CML cells a lag pulse sooner (the select still
  // moves on the falling edge, while lead and lag are low)
  always_ff @(posedge lag or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      ratio_run <= '0;
    end else begin
      running   <= 1'b1;
      ratio_run <= ratio_next;
    end
  end

  assign ratio = running ? ratio_run : ratio_word;

`ifndef SYNTHESIS
  always @(negedge lag)
    if (rst_n === 1'b1 && run === 1'b1 && (divide < 9'sd16 || divide > 9'sd31))
      $error("divide ratio %0d saturated to %0d", divide, ratio_next + 16);
`endif

endmodule
