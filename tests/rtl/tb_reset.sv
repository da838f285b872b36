`timescale 1ns/1ps

module tb_reset;

  logic        ref_clk = 1'b0;
  logic        lag = 1'b0;
  logic        div16 = 1'b0;
  logic [3:0]  ring_phase = 4'b0001;
  logic        rst_n = 1'b1;
  logic        bias_ok = 1'b1;
  logic        cfg_write = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [21:0] cfg_wdata = '0;
  logic [21:0] cfg_rdata;
  logic [8:0]  status;
  logic [3:0]  ratio, sel;
  logic [2:0]  band;
  logic [1:0]  cp_code;
  logic        hold, pfd_hold, boost;
  logic [3:0]  wrapper_ratio, wrapper_sel;

  atrova_digital dut (
    .ref_clk     (ref_clk),
    .lag         (lag),
    .div16       (div16),
    .ring_phase  (ring_phase),
    .rst_n       (rst_n),
    .bias_ok     (bias_ok),
    .cfg_write   (cfg_write),
    .cfg_address (cfg_address),
    .cfg_wdata   (cfg_wdata),
    .cfg_rdata   (cfg_rdata),
    .status      (status),
    .ratio       (ratio),
    .sel         (sel),
    .band        (band),
    .cp_code     (cp_code),
    .hold        (hold),
    .pfd_hold    (pfd_hold),
    .boost       (boost)
  );

  atrova_logic wrapper (
    .lag   (lag),
    .rst_n (rst_n),
    .ratio (wrapper_ratio),
    .sel   (wrapper_sel)
  );

  // unrelated clock rates, so no edge lines up with another
  always #5 ref_clk = !ref_clk;
  always #3.37 div16 = !div16;
  always #2.91 ring_phase = {ring_phase[2:0], !ring_phase[3]};
  initial begin
    #1.3;
    forever begin
      lag = 1'b1;
      #0.8 lag = 1'b0;
      #9.47;
    end
  end

  logic [21:0] read_back [8];
  logic [21:0] unknown [18];
  int          count;

  function automatic logic [21:0] unknown_bits(input logic [21:0] value);
    for (int i = 0; i < 22; i++)
      unknown_bits[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
  endfunction

  task automatic sample();
    unknown[0] |= unknown_bits(22'(status));
    unknown[1] |= unknown_bits(22'(ratio));
    unknown[2] |= unknown_bits(22'(sel));
    unknown[3] |= unknown_bits(22'(band));
    unknown[4] |= unknown_bits(22'(cp_code));
    unknown[5] |= unknown_bits(22'(hold));
    unknown[6] |= unknown_bits(22'(pfd_hold));
    unknown[7] |= unknown_bits(22'(wrapper_ratio));
    unknown[8] |= unknown_bits(22'(wrapper_sel));
    unknown[9] |= unknown_bits(22'(boost));
    for (int address = 0; address < 8; address++)
      unknown[10 + address] |= unknown_bits(read_back[address]);
  endtask

  function automatic string output_name(input int index);
    case (index)
      0: return "status";
      1: return "ratio";
      2: return "sel";
      3: return "band";
      4: return "cp_code";
      5: return "hold";
      6: return "pfd_hold";
      7: return "wrapper ratio";
      8: return "wrapper sel";
      9: return "boost";
      default: return $sformatf("cfg_rdata at address %0d", index - 10);
    endcase
  endfunction

  task automatic read_all();
    for (int address = 0; address < 8; address++) begin
      cfg_address = 3'(address);
      #0.1 read_back[address] = cfg_rdata;
    end
  endtask

  initial begin
    foreach (unknown[index])
      unknown[index] = '0;
    #7 rst_n = 1'b0;
    #40 read_all();
    sample();
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);
    #2 read_all();
    sample();

    count = 0;
    foreach (unknown[index])
      for (int i = 0; i < 22; i++)
        if (unknown[index][i]) begin
          $display("unknown %s bit %0d", output_name(index), i);
          count++;
        end
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
