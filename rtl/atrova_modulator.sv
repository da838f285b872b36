`timescale 1ns/1ps

module atrova_modulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [21:0]       frac,
  output logic signed [3:0] step
);

  logic        [21:0] residue1, residue2, residue3;
  logic signed [25:0] sum;

  // error feedback with ntf (1 - z^-1)^3, each residue being minus a quantization error
  assign sum = $signed({4'd0, frac}) + 26'sd3 * $signed({4'd0, residue1})
             - 26'sd3 * $signed({4'd0, residue2}) + $signed({4'd0, residue3});
  assign step = sum[25:22];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue1 <= '0;
      residue2 <= '0;
      residue3 <= '0;
    end else begin
      residue1 <= sum[21:0];
      residue2 <= residue1;
      residue3 <= residue2;
    end
  end

endmodule
