`timescale 1ns/1ps

module lag_monitor #(
  parameter int FCW_INT  = 24,
  parameter int FCW_FRAC = 1258291,
  parameter int MODE     = 0
) (
  input logic       lag,
  input logic       rst_n,
  input logic [3:0] ratio,
  input logic [3:0] sel
);

  int  failures = 0;
  int  cycles = 0;
  real quarters = 0.0;
  int  lowest = MODE ? 16 : 17;

  task automatic fail(input string what);
    failures++;
    $display("fail %s at %0t", what, $time);
  endtask

  // print what the outputs hold for the next divider cycle
  always @(negedge lag) begin
    #1;
    if (rst_n === 1'b1) begin
      cycles++;
      $display("cycle %0d ratio=%0d sel=%b", cycles, ratio, sel);
      if ((^{ratio, sel}) === 1'bx)
        fail("unknown output");
      if (sel != 4'b0000 && sel != 4'b0001 && sel != 4'b0011 && sel != 4'b0111)
        fail("sel not a thermometer below element 3");
      if (MODE && sel != 4'b0000)
        fail("sel set in fallback");
      if (ratio + 16 < lowest)
        fail("divide ratio below range");
      quarters += 4.0 * (ratio + 16);
    end
  end

  task automatic check_reset();
    $display("reset ratio=%0d sel=%b", ratio, sel);
    if ((^{ratio, sel}) === 1'bx)
      fail("unknown output after reset");
    else if (ratio != (FCW_INT < 16 ? 0 : FCW_INT > 31 ? 15 : FCW_INT - 16) || sel != 4'b0000)
      fail("wrong output after reset");
  endtask

  // the four elements' mean ratio against the word, in quarter periods
  task automatic finish();
    real word, mean;
    word = FCW_INT + FCW_FRAC / 4194304.0;
    mean = (quarters + $countones(sel)) / (4.0 * cycles);
    $display("mean %0.9f word %0.9f", mean, word);
    if (cycles > 1000 && (mean - word > 1e-4 || word - mean > 1e-4))
      fail("mean ratio off the word");
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
