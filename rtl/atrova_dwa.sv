`timescale 1ns/1ps

module atrova_dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       enable,
  input  logic [1:0] ones,
  output logic       last,
  output logic [3:0] sel
);

  logic [1:0] pointer;
  logic [2:0] reach;
  logic [3:0] fill;

  // ones go to pointer, pointer + 1, ... modulo 4, so element 3 is filled last
  assign reach = {1'b0, pointer} + {1'b0, enable ? ones : 2'd0};
  assign last = fill[3];

  for (genvar i = 0; i < 4; i++) begin : element
    assign fill[i] = ((i >= pointer) && (i < reach)) || (i + 4 < reach);
  end

  // each element's lag bit accumulates its extra periods against element 3
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      sel     <= '0;
    end else if (!run) begin
      pointer <= '0;
      sel     <= '0;
    end else begin
      pointer <= reach[1:0];
      sel     <= sel ^ fill ^ {4{fill[3]}};
    end
  end

endmodule
