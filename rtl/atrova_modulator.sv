`timescale 1ns/1ps

module atrova_modulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic [1:0]        scale,
  input  logic [21:0]       frac,
  output logic signed [5:0] step
);

  localparam logic [1:0] KEEP = 2'd0, TIMES_FOUR = 2'd1, QUARTER = 2'd2, RESTART = 2'd3;

  // residues carry two integer bits, because a change to the quarter step multiplies them by four
  logic        [23:0] residue1, residue2, residue3;
  logic        [23:0] state1, state2, state3;
  logic signed [27:0] sum;

  function automatic logic [23:0] rescale(input logic [23:0] residue, input logic [1:0] how);
    case (how)
      TIMES_FOUR: return {residue[21:0], 2'b00};
      QUARTER:    return {2'b00, residue[23:2]};
      RESTART:    return '0;
      default:    return residue;
    endcase
  endfunction

  assign state1 = rescale(residue1, scale);
  assign state2 = rescale(residue2, scale);
  assign state3 = rescale(residue3, scale);

  // error feedback with ntf (1 - z^-1)^3, each residue being minus a quantization error
  assign sum = $signed({6'd0, frac}) + 28'sd3 * $signed({4'd0, state1})
             - 28'sd3 * $signed({4'd0, state2}) + $signed({4'd0, state3});
  assign step = sum[27:22];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue1 <= '0;
      residue2 <= '0;
      residue3 <= '0;
    end else if (!run) begin
      residue1 <= '0;
      residue2 <= '0;
      residue3 <= '0;
    end else begin
      residue1 <= {2'b00, sum[21:0]};
      residue2 <= state1;
      residue3 <= state2;
    end
  end

endmodule
