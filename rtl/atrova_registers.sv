`timescale 1ns/1ps

module atrova_registers (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        cfg_write,
  input  logic [2:0]  cfg_address,
  input  logic [21:0] cfg_wdata,
  input  logic        table_valid,
  input  logic [7:0]  usable,
  input  logic        override_refused,
  output logic [4:0]  fcw_int,
  output logic [21:0] fcw_frac,
  output logic [21:0] frac_written,
  output logic        mode,
  output logic        override_enable,
  output logic [2:0]  override_band,
  output logic        cfg_error,
  output logic        word_written,
  output logic        mode_written,
  output logic        override_written,
  output logic        clear_loss
);

  localparam logic [2:0] FCW_INT = 3'd0, FCW_FRAC = 3'd1, MODE = 3'd2, BAND_OVERRIDE = 3'd3,
                         STATUS = 3'd4;

  // 27.99 rounded to the nearest code, as the word is rounded everywhere else
  localparam logic [21:0] FALLBACK_TOP = 22'd4152361;

  logic write_int, write_mode, write_override;
  logic int_legal, mode_legal, override_legal;

  function automatic logic legal(input logic [4:0] integer_part, input logic [21:0] fraction,
                                 input logic fallback);
    if (fallback)
      return integer_part >= 5'd19 &&
             (integer_part < 5'd27 || (integer_part == 5'd27 && fraction <= FALLBACK_TOP));
    else
      return integer_part >= 5'd18 && (integer_part < 5'd30 || (integer_part == 5'd30 && fraction == '0));
  endfunction

  assign write_int = cfg_write && cfg_address == FCW_INT;
  assign write_mode = cfg_write && cfg_address == MODE;
  assign write_override = cfg_write && cfg_address == BAND_OVERRIDE;

  // every write is judged as a pair of word and mode
  assign int_legal = legal(cfg_wdata[4:0], frac_written, mode);
  assign mode_legal = legal(fcw_int, fcw_frac, cfg_wdata[0]);
  assign override_legal = !cfg_wdata[3] || !table_valid || usable[cfg_wdata[2:0]];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fcw_int          <= 5'd24;
      fcw_frac         <= 22'd1258291;
      frac_written     <= 22'd1258291;
      mode             <= 1'b0;
      override_enable  <= 1'b0;
      override_band    <= '0;
      cfg_error        <= 1'b0;
      word_written     <= 1'b0;
      mode_written     <= 1'b0;
      override_written <= 1'b0;
      clear_loss       <= 1'b0;
    end else begin
      word_written     <= 1'b0;
      mode_written     <= 1'b0;
      override_written <= 1'b0;
      clear_loss       <= 1'b0;

      if (cfg_write && cfg_address == FCW_FRAC)
        frac_written <= cfg_wdata;

      // a refused word also drops the fraction written for it
      if (write_int) begin
        if (int_legal) begin
          fcw_int      <= cfg_wdata[4:0];
          fcw_frac     <= frac_written;
          word_written <= 1'b1;
        end else begin
          frac_written <= fcw_frac;
          cfg_error    <= 1'b1;
        end
      end

      if (write_mode && cfg_wdata[0] != mode) begin
        if (mode_legal) begin
          mode         <= cfg_wdata[0];
          mode_written <= 1'b1;
        end else begin
          cfg_error <= 1'b1;
        end
      end

      if (write_override) begin
        if (override_legal) begin
          override_written <= cfg_wdata[3] != override_enable || cfg_wdata[2:0] != override_band;
          override_enable  <= cfg_wdata[3];
          override_band    <= cfg_wdata[2:0];
        end else begin
          cfg_error <= 1'b1;
        end
      end

      if (override_refused)
        cfg_error <= 1'b1;

      // status bits are cleared by writing ones
      if (cfg_write && cfg_address == STATUS) begin
        clear_loss <= cfg_wdata[1];
        if (cfg_wdata[4])
          cfg_error <= 1'b0;
      end
    end
  end

endmodule
