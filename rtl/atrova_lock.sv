`timescale 1ns/1ps

module atrova_lock (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic [3:0] lag_edges,
  input  logic       clear_loss,
  output logic       locked,
  output logic       loss_of_lock
);

  localparam int LOCK_CYCLES = 200;

  logic [7:0] clean;
  logic       armed;
  logic       good;

  // one lag edge between falling edges of ref, where no lag edge falls in lock
  assign good = lag_edges == 4'd1;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      clean        <= '0;
      armed        <= 1'b0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      if (clear_loss)
        loss_of_lock <= 1'b0;

      // armed from the first lock after a search, retarget or mode change
      if (!enable || restart) begin
        clean  <= '0;
        armed  <= 1'b0;
        locked <= 1'b0;
      end else if (!good) begin
        clean  <= '0;
        locked <= 1'b0;
        if (locked && armed)
          loss_of_lock <= 1'b1;
      end else if (!locked) begin
        clean <= clean + 8'd1;
        if (clean == 8'(LOCK_CYCLES - 1)) begin
          locked <= 1'b1;
          armed  <= 1'b1;
        end
      end
    end
  end

endmodule
