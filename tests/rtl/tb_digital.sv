`timescale 1ns/1fs

module tb_digital #(
  parameter int WAIT_CYCLES = 1000
);

  localparam real NEVER = 1.0e30;
  // clock to output of a cml flop and its converter, in ns
  localparam real SAMPLER_DELAY = 0.15;
  localparam logic [2:0] FCW_INT = 3'd0, FCW_FRAC = 3'd1, MODE = 3'd2, BAND_OVERRIDE = 3'd3,
                         STATUS = 3'd4;
  localparam logic [2:0] WAIT_LAG = 3'd2, SETTLE = 3'd3, PICK = 3'd5, RUN = 3'd7;

  logic        ref_clk = 1'b0;
  logic        lag = 1'b0;
  logic        div16 = 1'b0;
  logic [3:0]  ring_phase = '0;
  logic        rst_n = 1'b1;
  logic        bias_ok = 1'b0;
  logic        cfg_write = 1'b0;
  logic [2:0]  cfg_address = '0;
  logic [21:0] cfg_wdata = '0;
  logic [21:0] cfg_rdata;
  logic [8:0]  status;
  logic [3:0]  ratio, sel;
  logic [2:0]  band;
  logic [1:0]  cp_code;
  logic        hold, pfd_hold, boost;

  atrova_digital #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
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

  wire locked = status[0];
  wire loss_of_lock = status[1];
  wire cal_done = status[2];
  wire cal_fail = status[3];
  wire cfg_error = status[4];
  wire table_valid = status[8];

  // model parameters, from the fitted model's file
  real reference_hz, vref_mid, window_low, window_high, loop_tau;
  real centre [8];
  real gain [8];
  real nominal_centre [8];
  real nominal_gain [8];
  real nominal_count [8];

  // oscillator, divider and loop state; times in ns, ring phase in periods
  real        period;
  real        phase;
  real        anchor;
  real        frequency;
  real        v_int;
  real        v_tune;
  real        ref_rise_at;
  real        lead_phase;
  real        next_phase;
  bit         reading;
  real        lag_offset;
  real        ring_start;
  bit         ring_on;
  bit         ring_running;
  logic [3:0] fb = '0;
  bit         up [4];
  bit         down [4];
  real        up_since [4];
  real        down_since [4];
  real        pumped;
  real        sampler_jitter = 0.0;
  int         jitter_seed = 7;
  bit         restart_model;
  int         unknown_outputs;
  int         element;

  string case_name;
  int    failures = 0;

  // monitors
  real     hold_rose, hold_fell, hold_width, search_started;
  int      hold_pulses, locks, unlocks, searches;
  logic [2:0] last_state;

  always @(posedge hold) hold_rose = $realtime;
  always @(negedge hold) begin
    hold_fell = $realtime;
    hold_width = hold_fell - hold_rose;
    hold_pulses++;
  end

  // boost pulses, their length in reference cycles, and the pump code and hold while they last
  real boost_rose;
  int  boosts, boost_width, boost_ends, boost_wrong_code, boost_in_hold;
  int  boost_widths [8];

  always @(posedge boost) begin
    boosts++;
    boost_rose = $realtime;
    boost_width = 0;
  end
  always @(negedge boost) begin
    if (boost_ends < 8)
      boost_widths[boost_ends] = boost_width;
    boost_ends++;
  end
  always @(posedge ref_clk)
    if (boost === 1'b1) begin
      boost_width++;
      boost_wrong_code += cp_code !== 2'd3;
      boost_in_hold += hold !== 1'b0;
    end
  int quartered, quadrupled, restarts, search_holds;

  always @(negedge lag) begin
    quadrupled += dut.lag_scale == 2'd1;
    quartered += dut.lag_scale == 2'd2;
    restarts += dut.lag_scale == 2'd3;
  end
  always @(posedge ref_clk)
    if ((dut.sequencer.state == SETTLE || dut.sequencer.state == 3'd4) &&
        (hold !== 1'b1 || pfd_hold !== 1'b1 || ratio !== 4'd0 || sel !== 4'd0))
      search_holds++;
  real bias_rose;
  always @(posedge bias_ok) bias_rose = $realtime;
  always @(posedge locked) locks++;
  always @(negedge locked) unlocks++;
  always @(dut.sequencer.state) begin
    if (dut.sequencer.state == SETTLE && (last_state == WAIT_LAG || last_state == PICK)) begin
      searches++;
      if (last_state == WAIT_LAG)
        search_started = $realtime;
    end
    last_state = dut.sequencer.state;
  end

  task automatic fail(input string what);
    failures++;
    $display("fail %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
  endtask

  function automatic real clamp(input real value);
    return value < window_low ? window_low : value > window_high ? window_high : value;
  endfunction

  task automatic read_parameters(input string path);
    int           fd, seen;
    string        line;
    logic [255:0] key, name;
    real          value;
    bit           known;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "no parameter file %s", path);
    seen = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line[0] == "#")
        continue;
      key = '0;
      if ($sscanf(line, "%s %f", key, value) != 2)
        $fatal(1, "parameter line not understood: %s", line);
      known = 1'b1;
      if (key == "reference_hz")
        reference_hz = value;
      else if (key == "vref_mid_v")
        vref_mid = value;
      else if (key == "window_low_v")
        window_low = value;
      else if (key == "window_high_v")
        window_high = value;
      else if (key == "loop_tau_s")
        loop_tau = value * 1e9;
      else
        known = 1'b0;
      for (int b = 0; b < 8; b++) begin
        $swrite(name, "band%0d_centre_hz", b);
        if (key == name) begin
          nominal_centre[b] = value;
          known = 1'b1;
        end
        $swrite(name, "band%0d_gain_hz_per_v", b);
        if (key == name) begin
          nominal_gain[b] = value;
          known = 1'b1;
        end
        $swrite(name, "band%0d_count_256", b);
        if (key == name) begin
          nominal_count[b] = value;
          known = 1'b1;
        end
      end
      if (!known)
        $fatal(1, "unknown parameter in %s", line);
      seen++;
    end
    $fclose(fd);
    if (seen != 29)
      $fatal(1, "%0d parameters in %s, 29 expected", seen, path);
    if (!(reference_hz > 0.0 && loop_tau > 0.0 && window_low < vref_mid && vref_mid < window_high))
      $fatal(1, "parameters out of range in %s", path);
    for (int b = 0; b < 8; b++)
      if (!(nominal_centre[b] > 0.0 && nominal_gain[b] > 0.0))
        $fatal(1, "band %0d has no centre or gain in %s", b, path);
      else if ($floor(nominal_centre[b] / 16.0 * 256.0 / reference_hz) != nominal_count[b])
        $fatal(1, "band %0d's count over 256 reference cycles does not match its centre in %s", b, path);
    period = 1e9 / reference_hz;
  endtask

  // four ref-clocked samplers on the ring's stages, each a square wave an eighth of a period later
  // than the last, starting with I
  function automatic logic [3:0] sample_ring(input real periods);
    real         fraction;
    logic [3:0]  code;
    for (int k = 0; k < 4; k++) begin
      fraction = periods - k / 8.0;
      fraction = fraction - $floor(fraction);
      code[k] = fraction < 0.5;
    end
    return code;
  endfunction

  task clear_pfds();
    for (element = 0; element < 4; element++) begin
      up[element] = 1'b0;
      down[element] = 1'b0;
    end
    pumped = 0.0;
  endtask

  // pfd charge, loop filter and oscillator, once a reference cycle
  task reference_edge();
    real error, volts_per_unit, sampled;
    int  b;
    if (ring_running)
      phase += ($realtime - anchor) * frequency;
    anchor = $realtime;

    if (restart_model) begin
      restart_model = 1'b0;
      clear_pfds();
      ring_running = 1'b0;
      v_int = vref_mid;
      v_tune = vref_mid;
    end

    for (element = 0; element < 4; element++) begin
      if (up[element]) begin
        pumped += $realtime - up_since[element];
        up_since[element] = $realtime;
      end
      if (down[element]) begin
        pumped -= $realtime - down_since[element];
        down_since[element] = $realtime;
      end
    end
    error = pumped / 4.0;
    pumped = 0.0;

    if ((^{band, cp_code, hold, pfd_hold, boost}) === 1'bx) begin
      unknown_outputs++;
      b = 0;
    end else begin
      b = band;
    end

    // type-2 loop with a critically damped response of time constant loop_tau
    if (hold) begin
      v_int = vref_mid;
      v_tune = vref_mid;
    end else begin
      volts_per_unit = (centre[b] + gain[b] * (v_tune - vref_mid)) / gain[b];
      v_int = clamp(v_int + period * error / (loop_tau * loop_tau) * volts_per_unit);
      v_tune = clamp(v_int + 2.0 * error / loop_tau * volts_per_unit);
    end

    if (ring_on && !ring_running) begin
      ring_running = 1'b1;
      phase = 0.0;
      next_phase = ring_start;
      reading = 1'b0;
    end else if (!ring_on && ring_running) begin
      ring_running = 1'b0;
    end
    frequency = ring_running ? (centre[b] + gain[b] * (v_tune - vref_mid)) * 1e-9 : 0.0;

    for (element = 0; element < 4; element++) begin
      if (pfd_hold) begin
        up[element] = 1'b0;
        down[element] = 1'b0;
      end else if (down[element]) begin
        down[element] = 1'b0;
      end else begin
        up[element] = 1'b1;
        up_since[element] = $realtime;
      end
    end

    if (ring_running) begin
      sampled = phase;
      if (sampler_jitter > 0.0)
        sampled += sampler_jitter * frequency * $dist_normal(jitter_seed, 0, 1000000) / 1.0e6;
      ring_phase <= #(SAMPLER_DELAY) sample_ring(sampled);
    end

    ref_clk = 1'b1;
    ref_clk <= #(period / 2.0) 1'b0;
    ref_rise_at = ref_rise_at + period;
  endtask

  // lead and lag one period apart, each element on lead or lag as sel says
  task lead_edge();
    real ring_period;
    ring_period = 1.0 / frequency;
    lead_phase = next_phase;
    reading = 1'b1;
    div16 = 1'b1;
    div16 <= #(8.0 * ring_period) 1'b0;
    lag <= #((1.0 + lag_offset) * ring_period) 1'b1;
    lag <= #((3.0 + lag_offset) * ring_period) 1'b0;
    if ((^sel) === 1'bx)
      unknown_outputs++;
    fb[0] <= #(sel[0] === 1'b1 ? ring_period : 0.0) 1'b1;
    fb[1] <= #(sel[1] === 1'b1 ? ring_period : 0.0) 1'b1;
    fb[2] <= #(sel[2] === 1'b1 ? ring_period : 0.0) 1'b1;
    fb[3] <= #(sel[3] === 1'b1 ? ring_period : 0.0) 1'b1;
    fb <= #(2.5 * ring_period) 4'b0000;
  endtask

  task feedback_edge(input int i);
    if (pfd_hold) begin
      up[i] = 1'b0;
      down[i] = 1'b0;
    end else if (up[i]) begin
      pumped += $realtime - up_since[i];
      up[i] = 1'b0;
    end else begin
      down[i] = 1'b1;
      down_since[i] = $realtime;
    end
  endtask

  always @(posedge fb[0]) feedback_edge(0);
  always @(posedge fb[1]) feedback_edge(1);
  always @(posedge fb[2]) feedback_edge(2);
  always @(posedge fb[3]) feedback_edge(3);

  // the ring's next edge is placed by its phase, which moves at each reference edge
  initial begin : model
    real when, target;
    wait (period > 0.0);
    forever begin
      target = reading ? lead_phase + 4.5 : next_phase;
      when = ring_running && frequency > 0.0 ? anchor + (target - phase) / frequency : NEVER;
      if (when < ref_rise_at) begin
        if (when > $realtime)
          #(when - $realtime);
        phase = target;
        anchor = $realtime;
        if (!reading) begin
          lead_edge();
        end else begin
          reading = 1'b0;
          if ((^ratio) === 1'bx) begin
            unknown_outputs++;
            next_phase = lead_phase + 16.0;
          end else begin
            next_phase = lead_phase + 16.0 + ratio;
          end
        end
      end else begin
        if (ref_rise_at > $realtime)
          #(ref_rise_at - $realtime);
        reference_edge();
      end
    end
  end

  // register access on the ref clock
  task automatic write_register(input logic [2:0] address, input logic [21:0] data);
    @(negedge ref_clk);
    cfg_write = 1'b1;
    cfg_address = address;
    cfg_wdata = data;
    @(negedge ref_clk);
    cfg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [21:0] data);
    @(negedge ref_clk);
    cfg_address = address;
    #1 data = cfg_rdata;
  endtask

  task automatic write_word(input real word);
    int integer_part;
    integer_part = $rtoi(word);
    write_register(FCW_FRAC, 22'($rtoi((word - integer_part) * 4194304.0 + 0.5)));
    write_register(FCW_INT, 22'(integer_part));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // band that the search should choose from the model's centres
  function automatic int expected_band(input real word);
    int  best, last;
    real distance, nearest;
    last = 7;
    for (int b = 0; b < 8; b++)
      if (last == 7 && centre[b] > 3.0e9)
        last = b;
    nearest = NEVER;
    best = 0;
    for (int b = 0; b <= last; b++) begin
      distance = centre[b] > word * reference_hz ? centre[b] - word * reference_hz
                                                 : word * reference_hz - centre[b];
      if (distance < nearest) begin
        nearest = distance;
        best = b;
      end
    end
    return best;
  endfunction

  task automatic nominal_bands();
    for (int b = 0; b < 8; b++) begin
      centre[b] = nominal_centre[b];
      gain[b] = nominal_gain[b];
    end
  endtask

  // reset the logic and the model; supplies good, ring running
  task automatic power_up(input real ring_phase);
    restart_model = 1'b1;
    ring_start = ring_phase;
    lag_offset = 0.0;
    bias_ok = 1'b0;
    cycles(2);
    rst_n = 1'b0;
    cycles(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    hold_pulses = 0;
    locks = 0;
    unlocks = 0;
    searches = 0;
    search_started = NEVER;
    quartered = 0;
    quadrupled = 0;
    restarts = 0;
    search_holds = 0;
    unknown_outputs = 0;
    boosts = 0;
    boost_ends = 0;
    boost_wrong_code = 0;
    boost_in_hold = 0;
  endtask

  task automatic wait_calibration();
    int limit;
    limit = WAIT_CYCLES + 4 * 8 * 300 + 4000;
    while (!cal_done && limit > 0) begin
      cycles(1);
      limit--;
    end
    if (!cal_done)
      fail("calibration did not end");
  endtask

  task automatic wait_lock(input int limit);
    while (!locked && limit > 0) begin
      cycles(1);
      limit--;
    end
    if (!locked)
      fail("no lock");
  endtask

  task automatic check_search(input real word);
    int  expected;
    real count;
    if (!table_valid || cal_fail)
      fail($sformatf("search ended with table_valid %b cal_fail %b", table_valid, cal_fail));
    expected = expected_band(word);
    if (band !== 3'(expected))
      fail($sformatf("band %0d chosen for %0.4f, %0d expected", band, word, expected));
    for (int b = 0; b < 8; b++) begin
      count = 16.0 * centre[b] / reference_hz;
      if (b <= expected_band(31.0) || centre[b] <= 3.0e9) begin
        if (!dut.sequencer.usable[b])
          fail($sformatf("band %0d not measured", b));
        else if (dut.sequencer.counts[b] < count - 1.0 || dut.sequencer.counts[b] > count + 1.0)
          fail($sformatf("band %0d counted %0d, %0.1f expected", b, dut.sequencer.counts[b], count));
      end else if (dut.sequencer.usable[b] && centre[b - 1] > 3.0e9) begin
        fail($sformatf("band %0d usable above the first centre past 3.0 GHz", b));
      end
    end
  endtask

  task automatic cold_start(input real word, input bit fallback, input real ring_phase);
    power_up(ring_phase);
    if (fallback)
      write_register(MODE, 22'd1);
    write_word(word);
    cycles(100);
    bias_ok = 1'b1;
    wait_calibration();
  endtask

  task automatic check_clean_lock(input int count);
    int earlier;
    earlier = unlocks;
    cycles(count);
    if (unlocks != earlier || !locked)
      fail($sformatf("locked %b at the end, fell %0d times in %0d cycles", locked, unlocks - earlier, count));
    if (loss_of_lock)
      fail("loss_of_lock set");
  endtask

  task automatic wait_boost(input int limit);
    while (boost !== 1'b1 && limit > 0) begin
      cycles(1);
      limit--;
    end
    if (boost !== 1'b1)
      fail("no boost");
  endtask

  // the pulse that ended last, and the table's pump code after it
  task automatic check_boost_end(input int count);
    if (boosts != count || boost_ends != count || boost !== 1'b0)
      fail($sformatf("%0d boosts begun and %0d ended, %0d expected", boosts, boost_ends, count));
    else if (boost_widths[count - 1] != 50)
      fail($sformatf("boost %0d lasted %0d reference cycles", count, boost_widths[count - 1]));
    if (cp_code !== dut.BAND_CP_CODES[2 * band +: 2])
      fail($sformatf("cp_code %0d after the boost on band %0d", cp_code, band));
  endtask

  task automatic check_unknown();
    if (unknown_outputs != 0)
      fail($sformatf("%0d unknown outputs read by the model", unknown_outputs));
  endtask

  // cases
  task automatic cold(input bit fallback);
    nominal_bands();
    cold_start(24.3, fallback, 0.0);
    if (search_started < (103 + WAIT_CYCLES + 256) * period)
      fail("search started before the wait ended");
    check_search(24.3);
    if (loss_of_lock)
      fail("loss_of_lock set by the search");
    wait_lock(3000);
    if (boosts != 0)
      fail($sformatf("%0d boosts at cold start", boosts));
    $display("note %s: bias_ok at %0.2f us, search from %0.2f us, locked at %0.2f us, %0.6f GHz",
             case_name, bias_rose / 1000.0, search_started / 1000.0, $realtime / 1000.0, frequency);
    check_clean_lock(2000);
    if (fallback && sel != 4'b0000)
      fail("an element lags in fallback");
  endtask

  // lag offset swept over half a ring period each way
  task automatic offsets(input real word, input bit fallback);
    nominal_bands();
    cold_start(word, fallback, 0.0);
    check_search(word);
    wait_lock(3000);
    for (int step = -2; step <= 2; step++) begin
      lag_offset = step * 0.25;
      check_clean_lock(2000);
    end
  endtask

  task automatic check_word(input real word, input bit fallback);
    logic [21:0] value;
    int integer_part;
    integer_part = $rtoi(word);
    read_register(FCW_INT, value);
    if (value != 22'(integer_part))
      fail($sformatf("fcw_int reads %0d after a refused write, %0d expected", value, integer_part));
    read_register(FCW_FRAC, value);
    if (value != 22'($rtoi((word - integer_part) * 4194304.0 + 0.5)))
      fail($sformatf("fcw_frac reads %0d after a refused write", value));
    read_register(MODE, value);
    if (value != 22'(fallback))
      fail($sformatf("mode reads %0d after a refused write", value));
  endtask

  task automatic refuse(input real word, input real old_word, input bit fallback);
    int earlier;
    logic [2:0] old_band;
    earlier = unlocks;
    old_band = band;
    write_word(word);
    cycles(4);
    if (!cfg_error)
      fail($sformatf("%0.4f accepted", word));
    check_word(old_word, fallback);
    if (band != old_band || unlocks != earlier)
      fail($sformatf("%0.4f moved the band or the lock", word));
    write_register(STATUS, 22'h10);
    cycles(2);
    if (cfg_error)
      fail("cfg_error not cleared");
    check_clean_lock(300);
  endtask

  task automatic refused_words();
    nominal_bands();
    cold_start(24.3, 1'b0, 0.0);
    wait_lock(3000);
    refuse(30.7, 24.3, 1'b0);
    refuse(31.0, 24.3, 1'b0);
    refuse(17.75, 24.3, 1'b0);
    write_register(MODE, 22'd1);
    cycles(4);
    if (cfg_error || locked)
      fail("fallback at 24.3 refused, or locked held through the change");
    wait_lock(3000);
    refuse(29.3, 24.3, 1'b1);
  endtask

  task automatic override();
    nominal_bands();
    power_up(0.0);
    write_register(BAND_OVERRIDE, 22'b1011);
    cycles(100);
    bias_ok = 1'b1;
    wait_calibration();
    if (!table_valid || searches != 1)
      fail("the override skipped the search");
    if (band != 3'd3)
      fail($sformatf("band %0d with band 3 forced", band));
    write_word(28.3);
    cycles(4);
    if (band != 3'd3)
      fail("a retarget left the forced band");
    write_register(BAND_OVERRIDE, 22'b0000);
    cycles(4);
    if (band !== 3'(expected_band(28.3)))
      fail($sformatf("band %0d for 28.3 from the table, %0d expected", band, expected_band(28.3)));
    wait_lock(3000);
    check_clean_lock(1000);
  endtask

  task automatic silent_ring();
    nominal_bands();
    ring_on = 1'b0;
    power_up(0.0);
    cycles(100);
    bias_ok = 1'b1;
    cycles(WAIT_CYCLES + 10000);
    if (searches != 0 || cal_done || cal_fail || dut.sequencer.state != WAIT_LAG)
      fail("the search ran with the ring silent");
    ring_on = 1'b1;
    wait_calibration();
    check_search(24.3);
    wait_lock(3000);
    check_clean_lock(1000);
  endtask

  // the target lies 0.5% above the lower band's top and 1.5% above the upper band's bottom
  task automatic band_edges();
    real target;
    int  lower;
    target = 24.3 * reference_hz;
    nominal_bands();
    lower = 0;
    for (int b = 0; b < 7; b++)
      if (centre[b] <= target)
        lower = b;
    for (int start = 0; start < 16; start += 4) begin
      nominal_bands();
      centre[lower] = 0.995 * target / 1.075;
      centre[lower + 1] = 0.985 * target / 0.925;
      gain[lower] = 0.075 * centre[lower] / (window_high - vref_mid);
      gain[lower + 1] = 0.075 * centre[lower + 1] / (window_high - vref_mid);
      cold_start(24.3, 1'b0, start);
      if (band != 3'(lower + 1) || cal_fail)
        fail($sformatf("band %0d chosen at gate phase %0d, band %0d holds the word", band, start, lower + 1));
      wait_lock(3000);
      check_clean_lock(500);
      if (v_tune < window_low + 0.01 || v_tune > window_high - 0.01)
        fail($sformatf("vtune at %0.3f V at gate phase %0d", v_tune, start));
    end
  endtask

  // vddh first, then vdd over 1 ms: reset at 0.8 V, bias_ok at 1.1 V
  task automatic supply_ramp();
    real vdd_good;
    if (WAIT_CYCLES != 15000)
      $fatal(1, "the supply case needs the full 150 us wait");
    nominal_bands();
    ring_on = 1'b0;
    power_up(0.0);
    rst_n = 1'b0;
    #(10000.0 + 1.0e6 * 0.8 / 1.2);
    rst_n = 1'b1;
    #(1.0e6 * 0.3 / 1.2);
    vdd_good = $realtime;
    #5000;
    bias_ok = 1'b1;
    ring_on = 1'b1;
    wait_calibration();
    $display("note %s: search at %0.1f us, vdd good at %0.1f us", case_name,
             search_started / 1000.0, vdd_good / 1000.0);
    if (search_started < vdd_good + 150000.0)
      fail("search within 150 us of both supplies good");
    check_search(24.3);
    wait_lock(3000);
    check_clean_lock(500);
  endtask

  // the band nearest the word tops out 200 ppm short of it
  task automatic short_band();
    real target;
    int  nearest;
    target = 24.3 * reference_hz;
    nominal_bands();
    nearest = expected_band(24.3);
    centre[nearest] = (1.0 - 200e-6) * target / 1.07;
    gain[nearest] = 0.07 * centre[nearest] / (window_high - vref_mid);
    cold_start(24.3, 1'b0, 0.0);
    if (band != 3'(nearest) || cal_fail)
      fail($sformatf("band %0d chosen, cal_fail %b, band %0d expected", band, cal_fail, nearest));
    cycles(12000);
    $display("note %s: vtune %0.3f V, ring %0.6f GHz after 120 us", case_name, v_tune, frequency);
    if (locks != 0)
      fail($sformatf("locked set %0d times on a band that cannot reach the word", locks));
    if (loss_of_lock)
      fail("loss_of_lock set");
  endtask

  // the sampled phase with the fallback mode's estimated 16 ps rms of jitter, white from cycle to cycle
  task automatic jitter_fallback();
    real locked_at;
    nominal_bands();
    sampler_jitter = 0.016;
    cold_start(24.3, 1'b1, 0.0);
    wait_lock(3000);
    locked_at = $realtime;
    $display("note %s: locked at %0.2f us with 16 ps rms on the sampled phase", case_name, locked_at / 1000.0);
    check_clean_lock(10000);
  endtask

  task automatic retarget();
    int pulses;
    nominal_bands();
    cold_start(24.3, 1'b0, 0.0);
    wait_lock(3000);
    pulses = hold_pulses;
    write_word(26.7);
    cycles(3);
    if (locked)
      fail("locked held through the retarget");
    if (band !== 3'(expected_band(26.7)) || cp_code !== dut.BAND_CP_CODES[2 * expected_band(26.7) +: 2])
      fail($sformatf("band %0d cp_code %0d for 26.7", band, cp_code));
    cycles(3);
    if (hold_pulses != pulses + 1 || hold_width < 19.9 || hold_width > 20.1)
      fail($sformatf("%0d hold pulses, the last %0.2f ns", hold_pulses - pulses, hold_width));
    cycles(60);
    check_boost_end(1);
    wait_lock(3000);
    $display("note %s: locked again at %0.2f us, %0.6f GHz", case_name, $realtime / 1000.0, frequency);
    check_clean_lock(1000);
  endtask

  // 50 reference cycles at code 3 from the edge that ends a retarget's hold, none at cold start, and
  // a retarget during a boost ends it and starts its own
  task automatic boost_run();
    int pulses;
    nominal_bands();
    cold_start(24.3, 1'b0, 0.0);
    wait_lock(3000);
    check_clean_lock(200);
    if (boosts != 0 || cp_code !== dut.BAND_CP_CODES[2 * band +: 2])
      fail($sformatf("%0d boosts and cp_code %0d at cold start", boosts, cp_code));

    pulses = hold_pulses;
    write_word(26.7);
    wait_boost(20);
    if (hold_pulses != pulses + 1 || boost_rose != hold_fell)
      fail($sformatf("boost rose %0.3f ns after the end of hold pulse %0d", boost_rose - hold_fell,
                     hold_pulses - pulses));
    cycles(60);
    check_boost_end(1);
    if (band !== 3'(expected_band(26.7)))
      fail($sformatf("band %0d after the boost, %0d expected", band, expected_band(26.7)));
    wait_lock(3000);
    $display("note %s: locked again at %0.2f us after a boost of %0d cycles", case_name, $realtime / 1000.0,
             boost_widths[0]);
    check_clean_lock(500);

    write_word(24.3);
    wait_boost(20);
    cycles(20);
    write_word(26.7);
    for (int limit = 0; limit < 10 && hold !== 1'b1; limit++)
      cycles(1);
    #1;
    if (boost !== 1'b0 || hold !== 1'b1 || boost_ends != 2)
      fail($sformatf("boost %b and hold %b at a retarget during a boost", boost, hold));
    else if (boost_widths[1] < 20 || boost_widths[1] > 26)
      fail($sformatf("the cut boost lasted %0d reference cycles", boost_widths[1]));
    wait_boost(20);
    cycles(60);
    check_boost_end(3);
    wait_lock(3000);
    check_clean_lock(500);
  endtask

  task automatic mode_change();
    int pulses;
    nominal_bands();
    cold_start(24.3, 1'b0, 0.0);
    wait_lock(3000);
    pulses = hold_pulses;
    write_register(MODE, 22'd1);
    cycles(3);
    if (locked)
      fail("locked held through the mode change");
    wait_lock(3000);
    check_clean_lock(1000);
    write_register(MODE, 22'd0);
    cycles(3);
    if (locked)
      fail("locked held through the change back");
    wait_lock(3000);
    check_clean_lock(1000);
    if (hold_pulses != pulses)
      fail("a mode change at 24.3 pulsed hold");
    if (boosts != 0)
      fail($sformatf("%0d boosts at a mode change", boosts));
    if (quartered != 1 || quadrupled != 1 || restarts != 0)
      fail($sformatf("state scaled %0d, %0d times, restarted %0d times", quartered, quadrupled, restarts));
  endtask

  task automatic top_change();
    int pulses;
    nominal_bands();
    cold_start(27.9, 1'b1, 0.0);
    check_search(27.9);
    wait_lock(3000);
    pulses = hold_pulses;
    write_register(MODE, 22'd0);
    cycles(6);
    if (locked || hold_pulses != pulses + 1)
      fail("the change at 27.9 made no retarget");
    wait_lock(3000);
    check_clean_lock(2000);
    if (restarts != 1 || quadrupled != 0)
      fail($sformatf("restarted %0d times, state scaled %0d times", restarts, quadrupled));
    if (boosts != 0)
      fail($sformatf("%0d boosts at the mode change through a retarget", boosts));
  endtask

  // a ring far too fast for the word: every band scaled so that band 0 stays 5% above the word at
  // the low end of the window, then three retries and the nearest band
  task automatic failing_calibration();
    int  nearest;
    real scale;
    scale = 1.05 * 24.3 * reference_hz / (nominal_centre[0] - nominal_gain[0] * (vref_mid - window_low));
    for (int b = 0; b < 8; b++) begin
      centre[b] = scale * nominal_centre[b];
      gain[b] = scale * nominal_gain[b];
    end
    nearest = expected_band(24.3);
    cold_start(24.3, 1'b0, 0.0);
    if (!cal_fail || !table_valid || searches != 4)
      fail($sformatf("cal_fail %b after %0d searches", cal_fail, searches));
    cycles(10);
    if (band != 3'(nearest) || hold || dut.sequencer.state != RUN)
      fail($sformatf("band %0d, hold %b after cal_fail, band %0d expected", band, hold, nearest));
    cycles(2000);
    if (locks != 0 || loss_of_lock)
      fail("locked on a band that cannot reach the word");
  endtask

  initial begin : cases
    string parameters;
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "no +parameters=FILE");
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "no +case=NAME");
    read_parameters(parameters);
    nominal_bands();
    ref_rise_at = period;
    v_int = vref_mid;
    v_tune = vref_mid;
    ring_on = 1'b1;
    $display("case %s", case_name);

    if (case_name == "cold_averaging")
      cold(1'b0);
    else if (case_name == "cold_fallback")
      cold(1'b1);
    else if (case_name == "offset_averaging_24.3")
      offsets(24.3, 1'b0);
    else if (case_name == "offset_averaging_24.3001")
      offsets(24.3001, 1'b0);
    else if (case_name == "offset_averaging_27.7")
      offsets(27.7, 1'b0);
    else if (case_name == "offset_averaging_29.9")
      offsets(29.9, 1'b0);
    else if (case_name == "offset_fallback_24.3")
      offsets(24.3, 1'b1);
    else if (case_name == "offset_fallback_24.3001")
      offsets(24.3001, 1'b1);
    else if (case_name == "offset_fallback_27.7")
      offsets(27.7, 1'b1);
    else if (case_name == "refused_words")
      refused_words();
    else if (case_name == "override_at_reset")
      override();
    else if (case_name == "silent_ring")
      silent_ring();
    else if (case_name == "band_edges")
      band_edges();
    else if (case_name == "supply_ramp")
      supply_ramp();
    else if (case_name == "short_band")
      short_band();
    else if (case_name == "jitter_fallback")
      jitter_fallback();
    else if (case_name == "retarget")
      retarget();
    else if (case_name == "boost")
      boost_run();
    else if (case_name == "mode_change")
      mode_change();
    else if (case_name == "top_change")
      top_change();
    else if (case_name == "failing_calibration")
      failing_calibration();
    else
      $fatal(1, "unknown case %s", case_name);
    check_unknown();
    if (boost_wrong_code != 0 || boost_in_hold != 0)
      fail($sformatf("%0d boost cycles off code 3, %0d with hold", boost_wrong_code, boost_in_hold));
    if (search_holds != 0)
      fail($sformatf("%0d search cycles with the loop not held or the divider not at 16", search_holds));

    $display("done %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
