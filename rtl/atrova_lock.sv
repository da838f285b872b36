`timescale 1ns/1ps

module atrova_lock (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic [3:0]  lag_edges,
  input  logic [3:0]  ring_phase,
  input  logic [21:0] fcw_frac,
  input  logic        clear_loss,
  output logic        locked,
  output logic        loss_of_lock
);

  localparam int LOCK_CYCLES = 200;

  // phases in 2^-22 ring periods
  localparam logic signed [25:0] WINDOW = 26'sd2 <<< 22;
  localparam logic signed [25:0] EIGHTH = 26'sd1 <<< 19;

  logic [7:0]         clean;
  logic               armed;
  logic               good;
  logic [2:0]         ones;
  logic [2:0]         eighth;
  logic               valid;
  logic [21:0]        expected;
  logic [21:0]        error, error_previous;
  logic signed [21:0] step;
  logic signed [25:0] walk, walk_next, distance;
  logic               in_window;
  logic               settled;

  function automatic logic thermometer(input logic [3:0] code);
    return (code & (code + 4'd1)) == 4'd0;
  endfunction

  // ring phase at the last rising edge of ref, in eighths of a period from the rising edge of I
  assign ones = 3'(ring_phase[0]) + 3'(ring_phase[1]) + 3'(ring_phase[2]) + 3'(ring_phase[3]);
  assign eighth = ring_phase[0] ? ones - 3'd1 : 3'd7 - ones;
  assign valid = ring_phase[0] ? thermometer(ring_phase) : thermometer(~ring_phase);

  // the word's fraction, accumulated once a cycle, is the phase the ring must gain on the reference
  assign error = {eighth, 19'd0} - expected;
  assign step = $signed(error - error_previous);
  assign walk_next = walk + 26'(step);
  assign distance = walk_next < 0 ? -walk_next : walk_next;

  assign good = lag_edges == 4'd1;
  assign in_window = valid && distance <= WINDOW;

  // a net walk under an eighth as read is under a quarter period in fact, because each reading
  // is short of the true phase by up to an eighth
  assign settled = distance < EIGHTH;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      expected       <= '0;
      error_previous <= '0;
      walk           <= '0;
      clean          <= '0;
      armed          <= 1'b0;
      locked         <= 1'b0;
      loss_of_lock   <= 1'b0;
    end else begin
      expected <= expected + fcw_frac;

      // a broken code is a bad cycle, and the next step is taken from the last good reading
      if (valid)
        error_previous <= error;

      if (clear_loss)
        loss_of_lock <= 1'b0;

      // armed from the first lock after a search, retarget or mode change
      if (!enable || restart) begin
        walk   <= '0;
        clean  <= '0;
        armed  <= 1'b0;
        locked <= 1'b0;
      end else if (!good || !in_window) begin
        walk   <= '0;
        clean  <= '0;
        locked <= 1'b0;
        if (locked && armed)
          loss_of_lock <= 1'b1;
      end else if (locked) begin
        walk <= walk_next;
      end else if (clean == 8'(LOCK_CYCLES - 1)) begin
        // the place is kept from the start of a walk that passes, and taken afresh otherwise
        clean <= '0;
        if (settled) begin
          walk   <= walk_next;
          locked <= 1'b1;
          armed  <= 1'b1;
        end else begin
          walk <= '0;
        end
      end else begin
        walk  <= walk_next;
        clean <= clean + 8'd1;
      end
    end
  end

endmodule
