`timescale 1ns/1ps

module tb_lock;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        restart = 1'b0;
  logic        clear_loss = 1'b0;
  logic [3:0]  lag_edges = 4'd1;
  logic [3:0]  ring_phase = '0;
  logic [21:0] fcw_frac = '0;
  logic        locked, loss_of_lock;

  atrova_lock dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .restart      (restart),
    .lag_edges    (lag_edges),
    .ring_phase   (ring_phase),
    .fcw_frac     (fcw_frac),
    .clear_loss   (clear_loss),
    .locked       (locked),
    .loss_of_lock (loss_of_lock)
  );

  function automatic logic [3:0] sample_ring(input real periods);
    real        fraction;
    logic [3:0] code;
    for (int k = 0; k < 4; k++) begin
      fraction = periods - k / 8.0;
      fraction = fraction - $floor(fraction);
      code[k] = fraction < 0.5;
    end
    return code;
  endfunction

  // scenario from plusargs: drift in periods a cycle from the start, a ramp after lock, and single
  // faults at given cycles (-1 for none)
  real word_fraction, offset, drift, ramp;
  int  cycles, enable_at, ramp_at, double_at, invalid_at, restart_at, clear_at;

  initial begin : scenario
    real phase;
    logic was_locked, was_lost;
    if (!$value$plusargs("fraction=%f", word_fraction) || !$value$plusargs("offset=%f", offset) ||
        !$value$plusargs("drift=%f", drift) || !$value$plusargs("ramp=%f", ramp) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("ramp_at=%d", ramp_at) ||
        !$value$plusargs("double_at=%d", double_at) || !$value$plusargs("invalid_at=%d", invalid_at) ||
        !$value$plusargs("restart_at=%d", restart_at) || !$value$plusargs("clear_at=%d", clear_at))
      $fatal(1, "scenario incomplete");
    enable_at = 10;
    fcw_frac = 22'($rtoi(word_fraction * 4194304.0 + 0.5));

    rst_n = 1'b0;
    #3 rst_n = 1'b1;
    was_locked = 1'b0;
    was_lost = 1'b0;

    for (int k = 0; k < cycles; k++) begin
      phase = offset + k * (fcw_frac / 4194304.0) + k * drift;
      if (ramp_at >= 0 && k > ramp_at)
        phase += (k - ramp_at) * ramp;
      ring_phase = k == invalid_at ? 4'b0101 : sample_ring(phase);
      lag_edges = k == double_at ? 4'd2 : 4'd1;
      enable = k >= enable_at;
      restart = k == restart_at;
      clear_loss = k == clear_at;

      #5 ref_clk = 1'b1;
      #1;
      if (locked !== was_locked)
        $display("cycle %0d locked %b", k, locked);
      if (loss_of_lock !== was_lost)
        $display("cycle %0d loss_of_lock %b", k, loss_of_lock);
      was_locked = locked;
      was_lost = loss_of_lock;
      #4 ref_clk = 1'b0;
    end
    $display("end %0d", cycles);
    $finish;
  end

endmodule
