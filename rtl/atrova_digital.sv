`timescale 1ns/1ps

module atrova_digital #(
  parameter int          WAIT_CYCLES   = 15000,
  parameter logic [15:0] BAND_CP_CODES = 16'h0000
) (
  input  logic        ref_clk,
  input  logic        lag,
  input  logic        div16,
  input  logic [3:0]  ring_phase,
  input  logic        rst_n,
  input  logic        bias_ok,
  input  logic        cfg_write,
  input  logic [2:0]  cfg_address,
  input  logic [21:0] cfg_wdata,
  output logic [21:0] cfg_rdata,
  output logic [8:0]  status,
  output logic [3:0]  ratio,
  output logic [3:0]  sel,
  output logic [2:0]  band,
  output logic [1:0]  cp_code,
  output logic        hold,
  output logic        pfd_hold,
  output logic        boost
);

  // 27.7: from here up a change to averaging restarts the modulator instead of scaling its state
  localparam logic [26:0] RESTART_WORD = {5'd27, 22'd2936013};

  logic        bias_meta, bias_sync;
  logic [4:0]  fcw_int;
  logic [21:0] fcw_frac, frac_written;
  logic        mode;
  logic        override_enable;
  logic [2:0]  override_band;
  logic        cfg_error;
  logic        word_written, mode_written, override_written, clear_loss;
  logic        override_refused;
  logic        run_request;
  logic        lock_enable;
  logic        table_valid;
  logic [7:0]  usable;
  logic        cal_done, cal_fail;
  logic        locked, loss_of_lock;
  logic        restart_now;
  logic        retarget;

  logic [3:0]  lag_gray, lag_meta, lag_sync, lag_previous, lag_edges;
  logic [3:0]  phase_sample;
  logic [3:0]  div16_count, div16_count_next, div16_gray;
  logic [3:0]  div16_meta, div16_sync, div16_previous, div16_edges;

  logic        request, acknowledge, acknowledge_meta, acknowledge_sync;
  logic        sent_run, sent_restart, sent_mode, restart_pending;
  logic [4:0]  sent_int;
  logic [21:0] sent_frac;
  logic        word_idle;

  logic        lag_run;
  logic [1:0]  lag_scale;
  logic        lag_mode;
  logic [4:0]  lag_int;
  logic [21:0] lag_frac;

  function automatic logic [3:0] binary(input logic [3:0] gray);
    return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end
  end

  atrova_registers registers (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .cfg_write        (cfg_write),
    .cfg_address      (cfg_address),
    .cfg_wdata        (cfg_wdata),
    .table_valid      (table_valid),
    .usable           (usable),
    .override_refused (override_refused),
    .fcw_int          (fcw_int),
    .fcw_frac         (fcw_frac),
    .frac_written     (frac_written),
    .mode             (mode),
    .override_enable  (override_enable),
    .override_band    (override_band),
    .cfg_error        (cfg_error),
    .word_written     (word_written),
    .mode_written     (mode_written),
    .override_written (override_written),
    .clear_loss       (clear_loss)
  );

  // retargets, of which only word and override writes are followed by a boost
  assign restart_now = mode_written && !mode && {fcw_int, fcw_frac} >= RESTART_WORD;
  assign retarget = word_written || override_written || restart_now;

  atrova_sequencer #(
    .WAIT_CYCLES   (WAIT_CYCLES),
    .BAND_CP_CODES (BAND_CP_CODES)
  ) sequencer (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .bias_ok          (bias_sync),
    .lag_edges        (lag_edges),
    .div16_edges      (div16_edges),
    .fcw_int          (fcw_int),
    .fcw_frac         (fcw_frac),
    .override_enable  (override_enable),
    .override_band    (override_band),
    .retarget         (retarget),
    .boost_enable     (word_written || override_written),
    .word_idle        (word_idle),
    .run_request      (run_request),
    .band             (band),
    .cp_code          (cp_code),
    .hold             (hold),
    .boost            (boost),
    .lock_enable      (lock_enable),
    .table_valid      (table_valid),
    .usable           (usable),
    .cal_done         (cal_done),
    .cal_fail         (cal_fail),
    .override_refused (override_refused)
  );

  // the pfds stay in reset with the filter tied, so the pull-in starts from a clean state
  assign pfd_hold = hold;

  atrova_lock lock (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .enable       (lock_enable),
    .restart      (retarget || mode_written),
    .lag_edges    (lag_edges),
    .ring_phase   (phase_sample),
    .fcw_frac     (fcw_frac),
    .clear_loss   (clear_loss),
    .locked       (locked),
    .loss_of_lock (loss_of_lock)
  );

  // div16 edges for the band search
  assign div16_count_next = div16_count + 4'd1;

  always_ff @(posedge div16 or negedge rst_n) begin
    if (!rst_n) begin
      div16_count <= '0;
      div16_gray  <= '0;
    end else begin
      div16_count <= div16_count_next;
      div16_gray  <= div16_count_next ^ (div16_count_next >> 1);
    end
  end

  // every crossing is taken at the falling edge of ref, half a cycle away from the lag edges in lock
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lag_meta         <= '0;
      lag_sync         <= '0;
      lag_previous     <= '0;
      lag_edges        <= '0;
      div16_meta       <= '0;
      div16_sync       <= '0;
      div16_previous   <= '0;
      div16_edges      <= '0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      lag_meta         <= lag_gray;
      lag_sync         <= lag_meta;
      lag_previous     <= binary(lag_sync);
      lag_edges        <= binary(lag_sync) - lag_previous;
      div16_meta       <= div16_gray;
      div16_sync       <= div16_meta;
      div16_previous   <= binary(div16_sync);
      div16_edges      <= binary(div16_sync) - div16_previous;
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
    end
  end

  // the phase sampler launches its code on the rising edge of ref, so one flop on the falling edge
  // takes it without a synchroniser
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      phase_sample <= '0;
    else
      phase_sample <= ring_phase;

  // word, mode and run go to the lag side as one bundle, held until it is acknowledged
  assign word_idle = acknowledge_sync == request && !restart_pending &&
                     sent_run == run_request && sent_mode == mode &&
                     sent_int == fcw_int && sent_frac == fcw_frac;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      request         <= 1'b0;
      restart_pending <= 1'b0;
      sent_run        <= 1'b0;
      sent_restart    <= 1'b0;
      sent_mode       <= 1'b0;
      sent_int        <= 5'd24;
      sent_frac       <= 22'd1258291;
    end else if (acknowledge_sync == request && (!word_idle || restart_now)) begin
      request         <= !request;
      restart_pending <= 1'b0;
      sent_run        <= run_request;
      sent_restart    <= restart_pending || restart_now;
      sent_mode       <= mode;
      sent_int        <= fcw_int;
      sent_frac       <= fcw_frac;
    end else if (restart_now) begin
      restart_pending <= 1'b1;
    end
  end

  atrova_lag_control lag_control (
    .lag          (lag),
    .rst_n        (rst_n),
    .request      (request),
    .next_run     (sent_run),
    .next_restart (sent_restart),
    .next_mode    (sent_mode),
    .next_int     (sent_int),
    .next_frac    (sent_frac),
    .sel          (sel),
    .acknowledge  (acknowledge),
    .run          (lag_run),
    .scale        (lag_scale),
    .mode         (lag_mode),
    .fcw_int      (lag_int),
    .fcw_frac     (lag_frac),
    .lag_gray     (lag_gray)
  );

  atrova_lag_domain lag_domain (
    .lag      (lag),
    .rst_n    (rst_n),
    .run      (lag_run),
    .scale    (lag_scale),
    .mode     (lag_mode),
    .fcw_int  (lag_int),
    .fcw_frac (lag_frac),
    .ratio    (ratio),
    .sel      (sel)
  );

  // status and read-back
  assign status = {table_valid, band, cfg_error, cal_fail, cal_done, loss_of_lock, locked};

  always_comb begin
    case (cfg_address)
      3'd0:    cfg_rdata = {17'd0, fcw_int};
      3'd1:    cfg_rdata = frac_written;
      3'd2:    cfg_rdata = {21'd0, mode};
      3'd3:    cfg_rdata = {18'd0, override_enable, override_band};
      3'd4:    cfg_rdata = {13'd0, status};
      default: cfg_rdata = '0;
    endcase
  end

endmodule
