`timescale 1ns/1ps

// one input and one output vector, because vlnggen reorders separate ports
module mmd_selector (
  input  wire [8:0] in,
  output wire [5:0] out
);

  wire       clk = in[8];
  wire [3:0] ratio = in[7:4];
  wire [3:0] sel = in[3:0];

  reg  [4:0] count = 5'd0;
  reg        lead = 1'b0;
  reg        lag = 1'b0;
  wire       wrap = {1'b0, count} + 6'd1 >= {2'b01, ratio};

  // the ratio is read on the last count of a cycle, long after the lag-domain update
  always @(posedge clk) begin
    count <= wrap ? 5'd0 : count + 5'd1;
    lead  <= wrap || count == 5'd0;
    lag   <= lead;
  end

  assign out = {lead, lag, sel[3] ? lag : lead, sel[2] ? lag : lead,
                sel[1] ? lag : lead, sel[0] ? lag : lead};

endmodule
