// Self-checking bench of the wake-up sequencer driving the filter model.
`timescale 1ns/1ps

module sequencer_bench;

  localparam real T = 1.0e9 / 345600.0;    // ns
  localparam real BAND = 2.0e-3;           // V, around the reference's vout
  localparam int  SEED = 345600;
  localparam int  READY_CLOCKS = 40;       // en to ready, with the model's bias_ok
  localparam int  RUN_CLOCKS = 24;         // in RUN after each wake, past a SAR sample
  localparam real TONE_HZ = 1000.0;
  localparam real TONE_AMPLITUDE = 0.075;  // V at the input, 1.5 Vpp at the output

  // STATES AND COUNTS OF THE RTL
  localparam logic [2:0] OFF = 3'd0, SYNC = 3'd1, BIAS = 3'd2, RESET = 3'd3,
                         FAST = 3'd4, SETTLE = 3'd5, RUN = 3'd6;
  localparam int RESET_CLOCKS = 6, LP_RESET_CLOCKS = 1, FAST_CLOCKS = 12, SETTLE_CLOCKS = 2;
  localparam int LEAK_PERIOD = 16;
  localparam logic [1:0] BIAS_MODEL = 2'd0, BIAS_HIGH = 2'd1, BIAS_LATE = 2'd2;

  // STIMULUS
  logic       clk = 1'b0, en = 1'b1, clock_on = 1'b1;
  logic [1:0] bias_mode = BIAS_MODEL;
  real        bias_delay = 0;
  logic [3:0] hp_code = 4'd8, lp_code = 4'd8;
  logic [3:0] hp_old = 4'd8, lp_old = 4'd8, hp_target = 4'd8, lp_target = 4'd8;
  realtime    code_time = 0;
  real        vin = 0;
  int         seed = SEED;
  string      scenario = "power-up";

  // DESIGN AND MODEL
  logic       pd, rst_hp, rst_lp, leak_connect, leak_clear, ready;
  logic [3:0] hp_sel, lp_sel;
  logic       bias_ok, model_bias_ok, bias_late = 1'b0;
  real        vmid, vout, sar_sample;

  sequencer dut (
    .clk, .en, .bias_ok, .hp_code, .lp_code,
    .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .ready, .hp_sel, .lp_sel
  );

  clutchband_model filter (
    .vin, .clk, .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .preset(1'b0),
    .hp_sel, .lp_sel, .vmid, .vout, .sar_sample, .bias_ok(model_bias_ok)
  );

  // REFERENCE
  // Same parameters, input and codes, preset to its RUN equilibrium at the start and then kept in
  // RUN: connect at one rising edge in 16, clear half a clock later.
  logic       reference_pd = 1'b1, reference_preset = 1'b1, reference_valid = 1'b0;
  logic       reference_connect = 1'b0, reference_clear = 1'b0, reference_bias_ok;
  logic [3:0] reference_hp = 4'd8, reference_lp = 4'd8;
  real        reference_vmid, reference_vout, reference_sar;
  int         reference_count = 0;

  clutchband_model reference (
    .vin, .clk, .pd(reference_pd), .rst_hp(1'b0), .rst_lp(1'b0),
    .leak_connect(reference_connect), .leak_clear(reference_clear), .preset(reference_preset),
    .hp_sel(reference_hp), .lp_sel(reference_lp),
    .vmid(reference_vmid), .vout(reference_vout), .sar_sample(reference_sar),
    .bias_ok(reference_bias_ok)
  );

  always @(negedge clk) begin
    reference_count = (reference_count + 1) % LEAK_PERIOD;
    reference_clear <= reference_connect;
  end

  always @(posedge clk) reference_connect <= (reference_count == 0);

  // CLOCK
  always begin
    #(T / 2);
    if (clock_on) clk = ~clk;
  end

  // BIAS_OK TO THE SEQUENCER
  // The late copy rises bias_delay after the model's bias_ok and falls with it. A count of its
  // edges drops a rise that a fall has overtaken.
  int bias_edges = 0;

  task automatic delayed_rise(input int edge_count);
    #(bias_delay);
    if (bias_edges == edge_count && model_bias_ok === 1'b1) bias_late = 1'b1;
  endtask

  always @(model_bias_ok) begin
    bias_edges++;
    if (model_bias_ok !== 1'b1) bias_late = 1'b0;
    else
      fork
        delayed_rise(bias_edges);
      join_none
  end

  assign bias_ok = (bias_mode == BIAS_HIGH) ? 1'b1 : (bias_mode == BIAS_LATE) ? bias_late : model_bias_ok;

  // TONE
  // The input moves 16 times a clock, between the clock edges.
  bit      tone_on = 1'b0;
  realtime tone_start = 0;

  initial begin
    #(T / 32);
    forever begin
      vin = tone_on ? TONE_AMPLITUDE * $sin(2.0 * 3.141592653589793 * TONE_HZ * 1e-9 * ($realtime - tone_start)) : 0.0;
      #(T / 16);
    end
  end

  // FAILURES
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %.3f us, vos1 %.1f mV, %s: %s", $realtime / 1000.0, 1e3 * filter.VOS1_V, scenario, what);
  endtask

  function automatic logic [3:0] taken(input logic [3:0] code);
    return (code == 4'd0) ? 4'd1 : code;
  endfunction

  // Codes the sequencer may show after a falling edge: the new one, and the old one until the
  // third falling edge after the last bit moved. A mixed code is never allowed.
  function automatic logic [15:0] allowed(input logic [3:0] old_code, new_code, input realtime edge_time);
    logic [15:0] mask;
    mask = 16'd1 << taken(new_code);
    if (edge_time - code_time <= 2.0 * T + 0.01) mask |= 16'd1 << taken(old_code);
    return mask;
  endfunction

  function automatic string state_name(input logic [2:0] state);
    case (state)
      OFF:     return "OFF";
      SYNC:    return "SYNC";
      BIAS:    return "BIAS";
      RESET:   return "RESET";
      FAST:    return "FAST";
      SETTLE:  return "SETTLE";
      RUN:     return "RUN";
      default: return $sformatf("%b", state);
    endcase
  endfunction

  // Leak request of a state, with index counting falling edges from the entry to FAST (1 there).
  function automatic bit leak_request(input logic [2:0] state, input int index);
    return (state == FAST) || ((state > FAST) && (index % LEAK_PERIOD == 0));
  endfunction

  function automatic bit lp_reset(input logic [2:0] state, input int index);
    return (state < RESET) || ((state == RESET) && (index < LP_RESET_CLOCKS));
  endfunction

  function automatic bit is_nan(input real value);
    return value != value;
  endfunction

  // MONITOR STATE
  // "now" is the state taken at the last falling edge, "before" the one at the edge before it.
  logic [2:0]  state_now = OFF, state_before = OFF;
  int          reset_index = 0, reset_index_before = 0;
  int          fast_index = 0, fast_index_before = 0;
  logic [15:0] hp_allowed = 16'h8000, hp_allowed_before = 16'h8000, lp_allowed = 16'h8000;
  int          visit_clocks = 0, visit_leaks = 0, visit_expected_leaks = 0;
  logic [7:0]  visit_reported = '0;
  realtime     last_fall = 0, en_rise = 0, bias_rise = 0, bias_entry = 0;
  bit          en_was_low = 1'b0, bias_high_at_en = 1'b0;
  bit          nan_reported = 1'b0, unknown_reported = 1'b0;
  bit          in_ready = 1'b0, band_bad = 1'b0;
  realtime     ready_rise = 0;
  int          band_checks = 0;

  always @(posedge en) begin
    en_rise = $realtime;
    bias_high_at_en = (bias_ok === 1'b1);
  end

  always @(posedge bias_ok) bias_rise = $realtime;

  // EN FALLING
  // Every output must take its off value at once, with or without a clock.
  always @(negedge en) begin
    #0.001;
    en_was_low = 1'b1;
    if (dut.state !== OFF) fail($sformatf("state %s, not OFF, after en fell", state_name(dut.state)));
    check_off("after en fell");
    if (visit_leaks != visit_expected_leaks)
      fail($sformatf("%0d leak events in %s before en fell, expected %0d", visit_leaks,
                     state_name(state_now), visit_expected_leaks));
    state_now = OFF;
    state_before = OFF;
    reset_index = 0;
    fast_index = 0;
    visit_clocks = 0;
    visit_leaks = 0;
    visit_expected_leaks = 0;
    visit_reported = '0;
  end

  task automatic check_off(input string when);
    if ({pd, rst_hp, rst_lp, leak_connect, leak_clear, ready} !== 6'b111000 || hp_sel !== 4'hf || lp_sel !== 4'hf)
      fail($sformatf("pd rst_hp rst_lp leak_connect leak_clear ready = %b%b%b%b%b%b, sel %0d/%0d %s, not off",
                     pd, rst_hp, rst_lp, leak_connect, leak_clear, ready, hp_sel, lp_sel, when));
  endtask

  // OUTPUT TABLE
  // One failure for each output that is wrong in a state visit, at the first sample that shows it.
  task automatic expect_output(input int index, input string name, input logic seen, input bit expected);
    if (seen !== expected && !visit_reported[index]) begin
      visit_reported[index] = 1'b1;
      fail($sformatf("%s = %b in %s clock %0d, expected %b", name, seen, state_name(state_now),
                     visit_clocks, expected));
    end
  endtask

  task automatic expect_code(input int index, input string name, input logic [3:0] seen, input logic [15:0] mask);
    string expected;
    if (($isunknown(seen) || !mask[seen]) && !visit_reported[index]) begin
      visit_reported[index] = 1'b1;
      expected = (mask == 16'h8000) ? "15" : "the taken pin code";
      fail($sformatf("%s = %0d in %s clock %0d, expected %s", name, seen, state_name(state_now),
                     visit_clocks, expected));
    end
  endtask

  // Checks made at both clock levels.
  task automatic check_common();
    logic [13:0] outputs;
    outputs = {pd, rst_hp, rst_lp, leak_connect, leak_clear, ready, hp_sel, lp_sel};
    if (en_was_low && !unknown_reported && $isunknown(outputs)) begin
      unknown_reported = 1'b1;
      fail($sformatf("sequencer output unknown: %b", outputs));
    end
    if (!nan_reported && (is_nan(vmid) || is_nan(vout) || is_nan(sar_sample) ||
                          is_nan(reference_vmid) || is_nan(reference_vout) || is_nan(reference_sar))) begin
      nan_reported = 1'b1;
      fail("model output is NaN");
    end
    expect_output(0, "pd", pd, state_now <= SYNC);
    expect_output(5, "ready", ready, state_now == RUN);
    expect_code(7, "lp_sel", lp_sel, (state_now == RUN) ? lp_allowed : 16'h8000);
    track_ready();
    if (in_ready) compare_band(vout, "vout");
  endtask

  // BAND AROUND THE REFERENCE
  // Judged at every sample while ready is high, with one failure a wake at most.
  task automatic track_ready();
    if (ready === 1'b1 && !in_ready) begin
      in_ready = 1'b1;
      ready_rise = $realtime;
      band_bad = 1'b0;
      band_checks = 0;
    end else if (ready !== 1'b1 && in_ready) begin
      in_ready = 1'b0;
      if (!band_bad && band_checks == 0 && reference_valid)
        fail("ready was high but vout was never compared with the reference");
    end
  endtask

  task automatic compare_band(input real value, input string what);
    real deviation;
    if (!reference_valid) return;
    deviation = value - reference_vout;
    band_checks++;
    if ((deviation > BAND || deviation < -BAND || is_nan(deviation)) && !band_bad) begin
      band_bad = 1'b1;
      fail($sformatf("%s %.3f mV from the reference %.2f us after ready rose", what, 1e3 * deviation,
                     ($realtime - ready_rise) / 1000.0));
    end
  endtask

  // The SAR takes vout at a rising edge; the reference's vout has moved at the same edge.
  always @(sar_sample)
    if (in_ready && ready === 1'b1) begin
      #(T / 8);
      compare_band(sar_sample, "SAR sample");
    end

  // SAMPLE WITH EN LOW
  task automatic sample_off();
    check_common();
    expect_output(1, "rst_hp", rst_hp, 1'b1);
    expect_output(2, "rst_lp", rst_lp, 1'b1);
    expect_output(3, "leak_connect", leak_connect, 1'b0);
    expect_output(4, "leak_clear", leak_clear, 1'b0);
    expect_code(6, "hp_sel", hp_sel, 16'h8000);
  endtask

  // SAMPLE WITH CLK LOW
  always @(negedge clk) begin
    last_fall = $realtime;
    #(T / 4);
    if (en === 1'b1) sample_low();
    else sample_off();
  end

  task automatic sample_low();
    logic [2:0] state;
    state = dut.state;
    state_before = state_now;
    reset_index_before = reset_index;
    fast_index_before = fast_index;
    hp_allowed_before = hp_allowed;

    if ($isunknown(state) || state > RUN) begin
      fail($sformatf("state register %b", state));
      state = OFF;
    end
    if (state != state_before) begin
      end_visit(state_before);
      check_transition(state_before, state);
      state_now = state;
      visit_clocks = 1;
      visit_leaks = 0;
      visit_expected_leaks = 0;
      visit_reported = '0;
    end else begin
      visit_clocks++;
    end

    reset_index = (state == RESET && state_before == RESET) ? reset_index + 1 : 0;
    fast_index = (state == FAST && state_before != FAST) ? 1 : (state >= FAST) ? fast_index + 1 : 0;
    hp_allowed = allowed(hp_old, hp_target, last_fall);
    lp_allowed = allowed(lp_old, lp_target, last_fall);
    check_common();
    expect_output(1, "rst_hp", rst_hp, state_now <= RESET || state_before <= RESET);
    expect_output(2, "rst_lp", rst_lp, lp_reset(state_now, reset_index) || lp_reset(state_before, reset_index_before));
    expect_output(3, "leak_connect", leak_connect, leak_request(state_before, fast_index_before));
    expect_output(4, "leak_clear", leak_clear, leak_request(state_before, fast_index_before));
    expect_code(6, "hp_sel", hp_sel, (state_before >= SETTLE) ? hp_allowed_before : 16'h8000);
  endtask

  // SAMPLE WITH CLK HIGH
  // The resets, leak_connect and hp_sel have moved at the rising edge; leak_clear follows at the
  // next falling edge.
  always @(posedge clk) begin
    #(T / 4);
    if (en === 1'b1) sample_high();
    else sample_off();
  end

  task automatic sample_high();
    check_common();
    expect_output(1, "rst_hp", rst_hp, state_now <= RESET);
    expect_output(2, "rst_lp", rst_lp, lp_reset(state_now, reset_index));
    expect_output(3, "leak_connect", leak_connect, leak_request(state_now, fast_index));
    expect_output(4, "leak_clear", leak_clear, leak_request(state_before, fast_index_before));
    expect_code(6, "hp_sel", hp_sel, (state_now >= SETTLE) ? hp_allowed : 16'h8000);
    if (leak_request(state_now, fast_index)) visit_expected_leaks++;
    if (leak_connect === 1'b1) visit_leaks++;
  endtask

  // STATE SEQUENCE
  task automatic end_visit(input logic [2:0] state);
    int length;
    length = (state == RESET) ? RESET_CLOCKS : (state == FAST) ? FAST_CLOCKS :
             (state == SETTLE) ? SETTLE_CLOCKS : 0;
    if (length != 0 && visit_clocks != length)
      fail($sformatf("%s lasted %0d clocks, expected %0d", state_name(state), visit_clocks, length));
    if (visit_leaks != visit_expected_leaks || (state == FAST && visit_leaks != FAST_CLOCKS))
      fail($sformatf("%0d leak events in %s, expected %0d", visit_leaks, state_name(state),
                     (state == FAST) ? FAST_CLOCKS : visit_expected_leaks));
  endtask

  task automatic check_transition(input logic [2:0] from, input logic [2:0] to);
    realtime since_bias;
    if (to != from + 3'd1 || to == OFF) begin
      fail($sformatf("state went from %s to %s at a clock edge", state_name(from), state_name(to)));
      return;
    end
    case (to)
      SYNC:
        if (last_fall - en_rise > T + 0.01)
          fail($sformatf("SYNC entered %.2f clocks after en rose", (last_fall - en_rise) / T));
      BIAS: begin
        bias_entry = last_fall;
        if (last_fall - en_rise < 2.0 * T - 0.01 || last_fall - en_rise > 3.0 * T + 0.01)
          fail($sformatf("BIAS entered %.2f clocks after en rose, expected 2 to 3", (last_fall - en_rise) / T));
      end
      RESET: begin
        // bias_ok is taken at the second falling edge after it rises (or after en rises, if it was
        // already high), and BIAS lasts at least one clock.
        since_bias = last_fall - ((bias_high_at_en || bias_rise < en_rise) ? en_rise : bias_rise);
        if (bias_ok !== 1'b1)
          fail("RESET entered with bias_ok low");
        else if (last_fall - bias_entry < T - 0.01)
          fail("BIAS lasted less than a clock");
        else if (last_fall - bias_entry > T + 0.01 && (since_bias < 2.0 * T - 0.01 || since_bias > 3.0 * T + 0.01))
          fail($sformatf("RESET entered %.2f clocks after bias_ok rose, expected 2 to 3", since_bias / T));
      end
      default: ;
    endcase
  endtask

  // CODES NEVER PASS THROUGH A MIXED VALUE
  always @(hp_sel or lp_sel) begin
    logic [15:0] hp_mask, lp_mask;
    if (en === 1'b1 && state_now >= SETTLE && state_before >= SETTLE) begin
      hp_mask = allowed(hp_old, hp_target, $realtime) | hp_allowed | hp_allowed_before;
      lp_mask = allowed(lp_old, lp_target, $realtime) | lp_allowed;
      if ($isunknown(hp_sel) || !hp_mask[hp_sel]) fail($sformatf("hp_sel passed through %0d", hp_sel));
      if ($isunknown(lp_sel) || !lp_mask[lp_sel]) fail($sformatf("lp_sel passed through %0d", lp_sel));
    end
  end

  // SCENARIO STEPS
  task automatic begin_scenario(input string name);
    scenario = name;
    nan_reported = 1'b0;
    unknown_reported = 1'b0;
  endtask

  function automatic real uniform();
    return $urandom(seed) / 4294967296.0;
  endfunction

  // Waits for ready, then a number of clocks in RUN.
  task automatic run_to_ready(input int limit, input int run_clocks);
    int clocks;
    clocks = 0;
    while (ready !== 1'b1 && clocks < limit) begin
      @(negedge clk);
      clocks++;
    end
    if (ready !== 1'b1) fail($sformatf("ready not high %0d clocks after en rose", limit));
    repeat (run_clocks) @(negedge clk);
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit);
    int clocks;
    clocks = 0;
    while (dut.state !== state && clocks < limit) begin
      @(negedge clk);
      #1;
      clocks++;
    end
    if (dut.state !== state) fail($sformatf("%s not reached", state_name(state)));
  endtask

  task automatic wake(input real phase);
    @(negedge clk);
    #(phase * T) en = 1'b1;
  endtask

  task automatic sleep();
    #(0.37 * T) en = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // The target code counts from the first bit that moves.
  task automatic set_bit(input bit lp, input int index, input logic [3:0] target, input real delay);
    #(delay);
    if (lp && lp_code[index] !== target[index]) begin
      lp_code[index] = target[index];
      lp_target = target;
      code_time = $realtime;
    end
    if (!lp && hp_code[index] !== target[index]) begin
      hp_code[index] = target[index];
      hp_target = target;
      code_time = $realtime;
    end
  endtask

  // Changes both codes a bit at a time. Bit k of hp_code arrives at the k-th offset (in clocks,
  // from the next falling edge) and bit k of lp_code at the offset of bit 3 - k.
  task automatic skew_codes(input logic [3:0] hp_new, lp_new, input real first, second, third, fourth);
    hp_old = hp_code;
    lp_old = lp_code;
    @(negedge clk);
    fork
      set_bit(1'b0, 0, hp_new, (1.0 + first) * T);
      set_bit(1'b0, 1, hp_new, (1.0 + second) * T);
      set_bit(1'b0, 2, hp_new, (1.0 + third) * T);
      set_bit(1'b0, 3, hp_new, (1.0 + fourth) * T);
      set_bit(1'b1, 0, lp_new, (1.0 + fourth) * T);
      set_bit(1'b1, 1, lp_new, (1.0 + third) * T);
      set_bit(1'b1, 2, lp_new, (1.0 + second) * T);
      set_bit(1'b1, 3, lp_new, (1.0 + first) * T);
    join
    reference_hp = taken(hp_new);
    reference_lp = taken(lp_new);
  endtask

  // SCENARIOS
  real        phases [$];
  real        widths [6] = '{0.1, 0.35, 0.6, 1.0, 1.45, 2.5};
  logic [2:0] targets [7] = '{OFF, SYNC, BIAS, RESET, FAST, SETTLE, RUN};

  initial begin
    // POWER-UP
    // The RTL clears its registers on the edge of en, so en falls just after time zero, as the
    // level-sensitive clears act in silicon.
    #0.5 en = 1'b0;
    #0.5 reference_pd = 1'b0;
    repeat (3) @(negedge clk);
    #1 reference_preset = 1'b0;
    repeat (4) @(negedge clk);
    reference_valid = 1'b1;

    // WAKE-UP AT EVERY CLOCK PHASE
    // Sixteen phases over the period, and five at an edge or about a nanosecond from one.
    for (int k = 0; k < 16; k++) phases.push_back(k / 16.0 + 0.011);
    phases.push_back(0.0);
    phases.push_back(0.0004);
    phases.push_back(0.4996);
    phases.push_back(0.5004);
    phases.push_back(0.9996);
    foreach (phases[k]) begin
      begin_scenario($sformatf("wake at phase %.4f", phases[k]));
      wake(phases[k]);
      run_to_ready(READY_CLOCKS, RUN_CLOCKS);
      sleep();
    end

    // EN-LOW PULSES
    // Each pulse starts at a random point of a clock in a state. The second set ends the pulse a
    // picosecond before, at and after a falling edge, while the synchroniser and the state
    // register sample.
    foreach (targets[s])
      foreach (widths[w]) begin
        real start;
        start = 0.05 + 0.9 * uniform();
        if (start > 0.24 && start < 0.26) start += 0.03;
        if (start > 0.74 && start < 0.76) start += 0.03;
        begin_scenario($sformatf("en low for %.2f clocks in %s at %.3f", widths[w], state_name(targets[s]), start));
        wake(0.3);
        if (targets[s] == OFF) #(start * 0.6 * T) en = 1'b0;
        else begin
          wait_state(targets[s], 60);
          @(negedge clk);
          #(start * T) en = 1'b0;
        end
        #(widths[w] * T) en = 1'b1;
        run_to_ready(READY_CLOCKS, RUN_CLOCKS);
        sleep();
      end

    foreach (targets[s])
      for (int e = -1; e <= 1; e++) begin
        begin_scenario($sformatf("en low ending %0d ps from a falling edge in %s", e, state_name(targets[s])));
        wake(0.3);
        if (targets[s] == OFF) begin
          #(0.1 * T) en = 1'b0;
          #(0.6 * T + 0.001 * e) en = 1'b1;
        end else begin
          wait_state(targets[s], 60);
          @(negedge clk);
          #(0.6 * T) en = 1'b0;
          #(0.4 * T + 0.001 * e) en = 1'b1;
        end
        run_to_ready(READY_CLOCKS, RUN_CLOCKS);
        sleep();
      end

    // CLOCK STOPPED AFTER EN FALLS
    for (int level = 0; level < 2; level++) begin
      begin_scenario($sformatf("clock stopped with clk %0d in RUN", level));
      wake(0.3);
      run_to_ready(READY_CLOCKS, 4);
      if (level) @(posedge clk);
      else @(negedge clk);
      #(0.2 * T) en = 1'b0;
      #(0.1 * T) clock_on = 1'b0;
      #(5 * T) check_off("with the clock stopped");
      clock_on = 1'b1;
      repeat (2) @(negedge clk);
      wake(0.7);
      run_to_ready(READY_CLOCKS, RUN_CLOCKS);
      sleep();
    end

    begin_scenario("clock stopped in FAST");
    wake(0.3);
    wait_state(FAST, 60);
    #(0.4 * T) en = 1'b0;
    #(0.05 * T) clock_on = 1'b0;
    #(7 * T) check_off("with the clock stopped");
    clock_on = 1'b1;
    wake(0.2);
    run_to_ready(READY_CLOCKS, RUN_CLOCKS);
    sleep();

    // BIAS_OK LATE AND EARLY
    for (int d = 0; d < 2; d++) begin
      bias_delay = ((d == 0) ? 10.3 : 37.6) * T;
      begin_scenario($sformatf("bias_ok %.1f clocks late", bias_delay / T));
      bias_mode = BIAS_LATE;
      wake(0.45);
      run_to_ready(READY_CLOCKS + 40, RUN_CLOCKS);
      sleep();
    end

    begin_scenario("bias_ok already high");
    bias_mode = BIAS_HIGH;
    repeat (2) @(negedge clk);
    wake(0.8);
    run_to_ready(READY_CLOCKS, RUN_CLOCKS);
    sleep();
    bias_mode = BIAS_MODEL;

    // CODES WITH BIT SKEW
    begin_scenario("codes in RUN");
    wake(0.5);
    run_to_ready(READY_CLOCKS, 4);
    begin_scenario("hp 8 to 7 and lp 8 to 9, bits across a falling edge");
    skew_codes(4'd7, 4'd9, -0.3, -0.1, 0.1, 0.3);
    repeat (6) @(negedge clk);
    begin_scenario("hp 7 to 10 and lp 9 to 6, bits across a rising edge");
    skew_codes(4'd10, 4'd6, 0.2, 0.45, 0.55, 0.8);
    repeat (6) @(negedge clk);
    begin_scenario("codes to 0, bits over 1.2 clocks across three edges");
    skew_codes(4'd0, 4'd0, -0.6, -0.2, 0.2, 0.6);
    repeat (6) @(negedge clk);
    if (hp_sel !== 4'd1 || lp_sel !== 4'd1) fail($sformatf("code 0 shown as %0d/%0d, not 1", hp_sel, lp_sel));
    begin_scenario("codes back to 8");
    skew_codes(4'd8, 4'd8, -0.45, -0.2, 0.2, 0.45);
    repeat (RUN_CLOCKS) @(negedge clk);
    sleep();

    begin_scenario("codes changed in FAST");
    wake(0.5);
    wait_state(FAST, 60);
    repeat (3) @(negedge clk);
    skew_codes(4'd11, 4'd6, 0.1, 0.3, 0.6, 0.8);
    run_to_ready(READY_CLOCKS, RUN_CLOCKS);
    sleep();

    begin_scenario("wake with codes 0");
    skew_codes(4'd0, 4'd0, 0.1, 0.3, 0.6, 0.8);
    repeat (2) @(negedge clk);
    wake(0.5);
    run_to_ready(READY_CLOCKS, RUN_CLOCKS);
    sleep();
    skew_codes(4'd8, 4'd8, 0.1, 0.3, 0.6, 0.8);
    repeat (2) @(negedge clk);

    // DUTY CYCLE UNDER A TONE
    // The band is not judged under the tone. Cin holds the input present at the release of rst_hp,
    // and the reference leaks at other clocks than the sequencer, so even a sound wake leaves vout
    // hundreds of millivolts from the reference, a step that decays only with the 637 us leak.
    begin_scenario("duty cycle, first wake");
    wake(0.5);
    run_to_ready(READY_CLOCKS, RUN_CLOCKS);
    reference_valid = 1'b0;
    tone_start = $realtime;
    tone_on = 1'b1;
    repeat (400) @(negedge clk);
    for (int cycle = 0; cycle < 3; cycle++) begin
      #((0.2 + 0.3 * cycle) * T) en = 1'b0;
      begin_scenario($sformatf("duty cycle under the tone, wake %0d", cycle + 2));
      #((7 + 13 * cycle) * T);
      wake(0.3 * cycle);
      run_to_ready(READY_CLOCKS, 200);
    end
    tone_on = 1'b0;

    // RESULT
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
