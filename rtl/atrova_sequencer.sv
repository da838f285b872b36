`timescale 1ns/1ps

module atrova_sequencer #(
  parameter int          WAIT_CYCLES   = 15000,
  parameter logic [15:0] BAND_CP_CODES = 16'h0000
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bias_ok,
  input  logic [3:0]  lag_edges,
  input  logic [3:0]  div16_edges,
  input  logic [4:0]  fcw_int,
  input  logic [21:0] fcw_frac,
  input  logic        override_enable,
  input  logic [2:0]  override_band,
  input  logic        retarget,
  input  logic        boost_enable,
  input  logic        word_idle,
  output logic        run_request,
  output logic [2:0]  band,
  output logic [1:0]  cp_code,
  output logic        hold,
  output logic        boost,
  output logic        lock_enable,
  output logic        table_valid,
  output logic [7:0]  usable,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        override_refused
);

  localparam int SETTLE_CYCLES = 16;
  localparam int GATE_CYCLES = 256;
  localparam int HOLD_CYCLES = 2;
  localparam int RELEASE_CYCLES = 4;
  localparam int RETRIES = 3;
  localparam int BOOST_CYCLES = 50;
  localparam logic [1:0] BOOST_CODE = 2'd3;

  // a gate counts 16 times the word, so 3.0 GHz is 480
  localparam logic [9:0] TOP_COUNT = 10'd480;
  // a ring above 800 MHz at ratio 16, below band 0 at every corner
  localparam logic [9:0] ACTIVE_COUNT = 10'd128;

  typedef enum logic [2:0] {
    WAIT_BIAS, WAIT_TIME, WAIT_LAG, SETTLE, COUNT, PICK, RELEASE, RUN
  } state_t;

  state_t      state;
  logic [15:0] timer;
  logic [9:0]  edges;
  logic [9:0]  edges_next;
  logic [9:0]  counts [8];
  logic [1:0]  retries;
  logic [1:0]  hold_timer;
  logic [5:0]  boost_timer;
  logic        boost_pending;
  logic [2:0]  nearest;
  logic        near_enough;
  logic [2:0]  chosen;
  logic        override_usable;

`ifndef SYNTHESIS
  initial
    if (WAIT_CYCLES < 2 || WAIT_CYCLES > 65535)
      $fatal(1, "WAIT_CYCLES %0d does not fit the timer", WAIT_CYCLES);
`endif

  logic [12:0] target;

  // nearest usable centre to the word, in sixteenths of a count
  assign target = {fcw_int, fcw_frac[21:14]};

  always_comb begin
    logic [13:0] distance, best;
    best = '1;
    nearest = '0;
    for (int b = 0; b < 8; b++) begin
      distance = {counts[b], 4'b0000} > {1'b0, target} ? {counts[b], 4'b0000} - {1'b0, target}
                                                      : {1'b0, target} - {counts[b], 4'b0000};
      if (usable[b] && distance < best) begin
        best = distance;
        nearest = 3'(b);
      end
    end
    near_enough = usable != '0 && 21'(best) * 21'd100 <= 21'(target) * 21'd7;
  end

  assign override_usable = override_enable && usable[override_band];
  assign chosen = override_usable ? override_band : nearest;

  assign edges_next = edges + {6'd0, state == COUNT ? div16_edges : lag_edges};
  assign lock_enable = state == RUN && !hold;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= WAIT_BIAS;
      timer            <= '0;
      edges            <= '0;
      retries          <= '0;
      hold_timer       <= '0;
      band             <= '0;
      cp_code          <= BAND_CP_CODES[1:0];
      hold             <= 1'b1;
      boost            <= 1'b0;
      boost_timer      <= '0;
      boost_pending    <= 1'b0;
      run_request      <= 1'b0;
      table_valid      <= 1'b0;
      usable           <= '0;
      cal_done         <= 1'b0;
      cal_fail         <= 1'b0;
      override_refused <= 1'b0;
      for (int b = 0; b < 8; b++)
        counts[b] <= '0;
    end else begin
      override_refused <= 1'b0;

      if (!bias_ok) begin
        state         <= WAIT_BIAS;
        band          <= '0;
        cp_code       <= BAND_CP_CODES[1:0];
        hold          <= 1'b1;
        boost         <= 1'b0;
        boost_timer   <= '0;
        boost_pending <= 1'b0;
        run_request   <= 1'b0;
        table_valid   <= 1'b0;
        usable        <= '0;
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        retries       <= '0;
      end else begin
        case (state)
          WAIT_BIAS: begin
            state <= WAIT_TIME;
            timer <= '0;
          end

          WAIT_TIME: begin
            timer <= timer + 16'd1;
            if (timer == 16'(WAIT_CYCLES - 1)) begin
              state <= WAIT_LAG;
              timer <= '0;
              edges <= '0;
            end
          end

          // the ring must be running before its bands are counted
          WAIT_LAG: begin
            timer <= timer + 16'd1;
            edges <= edges_next;
            if (timer == 16'(GATE_CYCLES - 1)) begin
              timer <= '0;
              edges <= '0;
              if (edges_next >= ACTIVE_COUNT) begin
                state  <= SETTLE;
                band   <= '0;
                usable <= '0;
              end
            end
          end

          SETTLE: begin
            timer <= timer + 16'd1;
            if (timer == 16'(SETTLE_CYCLES - 1)) begin
              state <= COUNT;
              timer <= '0;
              edges <= '0;
            end
          end

          COUNT: begin
            timer <= timer + 16'd1;
            edges <= edges_next;
            if (timer == 16'(GATE_CYCLES - 1)) begin
              timer        <= '0;
              counts[band] <= edges_next;
              usable[band] <= 1'b1;
              // the bands above the first centre past 3.0 GHz stay unusable
              if (edges_next > TOP_COUNT || band == 3'd7) begin
                state <= PICK;
              end else begin
                state <= SETTLE;
                band  <= band + 3'd1;
              end
            end
          end

          PICK: begin
            if (near_enough || retries == 2'(RETRIES)) begin
              state            <= RELEASE;
              timer            <= '0;
              table_valid      <= 1'b1;
              cal_done         <= 1'b1;
              cal_fail         <= !near_enough;
              run_request      <= 1'b1;
              band             <= chosen;
              cp_code          <= BAND_CP_CODES[2 * chosen +: 2];
              override_refused <= override_enable && !override_usable;
            end else begin
              state   <= SETTLE;
              timer   <= '0;
              retries <= retries + 2'd1;
              band    <= '0;
              usable  <= '0;
            end
          end

          // the lag side must run the word before the filter and the PFDs are let go
          RELEASE: begin
            band    <= chosen;
            cp_code <= BAND_CP_CODES[2 * chosen +: 2];
            if (word_idle)
              timer <= timer + 16'd1;
            if (timer == 16'(RELEASE_CYCLES - 1)) begin
              state <= RUN;
              hold  <= 1'b0;
            end
          end

          // retarget: preset band and pump current, then a 20 ns hold
          RUN: begin
            if (retarget) begin
              band          <= chosen;
              cp_code       <= BAND_CP_CODES[2 * chosen +: 2];
              hold          <= 1'b1;
              hold_timer    <= 2'(HOLD_CYCLES - 1);
              boost         <= 1'b0;
              boost_timer   <= '0;
              boost_pending <= boost_enable;
            end else if (hold_timer != '0) begin
              hold_timer <= hold_timer - 2'd1;
            // settling boost from the edge that ends the hold
            end else if (hold) begin
              hold          <= 1'b0;
              boost_pending <= 1'b0;
              if (boost_pending) begin
                boost       <= 1'b1;
                boost_timer <= 6'(BOOST_CYCLES - 1);
                cp_code     <= BOOST_CODE;
              end
            end else if (boost_timer != '0) begin
              boost_timer <= boost_timer - 6'd1;
            end else if (boost) begin
              boost   <= 1'b0;
              cp_code <= BAND_CP_CODES[2 * band +: 2];
            end
          end

          default: state <= WAIT_BIAS;
        endcase
      end
    end
  end

endmodule
