`timescale 1ns/1ps

module atrova_lag_control (
  input  logic        lag,
  input  logic        rst_n,
  input  logic        request,
  input  logic        next_run,
  input  logic        next_restart,
  input  logic        next_mode,
  input  logic [4:0]  next_int,
  input  logic [21:0] next_frac,
  input  logic [3:0]  sel,
  output logic        acknowledge,
  output logic        run,
  output logic [1:0]  scale,
  output logic        mode,
  output logic [4:0]  fcw_int,
  output logic [21:0] fcw_frac,
  output logic [3:0]  lag_gray
);

  localparam logic [1:0] KEEP = 2'd0, TIMES_FOUR = 2'd1, QUARTER = 2'd2, RESTART = 2'd3;

  logic [1:0] request_sync;
  logic       switching;
  logic       restarting;
  logic       mode_now;
  logic       mode_target;
  logic       change_now;
  logic [3:0] lag_count;
  logic [3:0] lag_count_next;

  // a mode change waits for an edge with no lagging element, so the mean edge is the lead edge
  assign change_now = switching && (restarting || sel == 4'b0000);
  assign mode = change_now ? mode_target : mode_now;
  assign scale = !change_now ? KEEP
               : restarting ? RESTART
               : mode_target ? QUARTER : TIMES_FOUR;

  always_ff @(negedge lag or negedge rst_n) begin
    if (!rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      run          <= 1'b0;
      mode_now     <= 1'b0;
      mode_target  <= 1'b0;
      switching    <= 1'b0;
      restarting   <= 1'b0;
      fcw_int      <= 5'd24;
      fcw_frac     <= 22'd1258291;
    end else begin
      request_sync <= {request_sync[0], request};

      // new word, acknowledged after the mode change it carries
      if (switching) begin
        if (change_now) begin
          mode_now    <= mode_target;
          switching   <= 1'b0;
          restarting  <= 1'b0;
          acknowledge <= request_sync[1];
        end
      end else if (request_sync[1] != acknowledge) begin
        run      <= next_run;
        fcw_int  <= next_int;
        fcw_frac <= next_frac;
        if (next_mode != mode_now || next_restart) begin
          mode_target <= next_mode;
          restarting  <= next_restart;
          switching   <= 1'b1;
        end else begin
          acknowledge <= request_sync[1];
        end
      end
    end
  end

  // lag edges for the lock and activity checks, read on ref through gray code
  assign lag_count_next = lag_count + 4'd1;

  always_ff @(posedge lag or negedge rst_n) begin
    if (!rst_n) begin
      lag_count <= '0;
      lag_gray  <= '0;
    end else begin
      lag_count <= lag_count_next;
      lag_gray  <= lag_count_next ^ (lag_count_next >> 1);
    end
  end

endmodule
