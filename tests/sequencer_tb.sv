// Directed self-checking testbench for the wake-up sequencer.
`timescale 1ns/1ps

module sequencer_tb;

  localparam int R = 6, L = 1, F = 12, S = 2;
  localparam real T = 2893.5;

  logic       clk = 1'b1, en = 1'b1, bias_ok = 1'b0;
  logic [3:0] hp_code = 4'd5, lp_code = 4'd9;
  logic       pd, rst_hp, rst_lp, leak_connect, leak_clear, ready;
  logic [3:0] hp_sel, lp_sel;
  bit         clk_run = 1'b0;
  bit         watch_code = 1'b0;
  realtime    last_fall = 0, last_rise = 0;
  int         passed = 0, failed = 0;

  sequencer #(.RESET_CLOCKS(R), .LP_RESET_CLOCKS(L), .FAST_CLOCKS(F), .SETTLE_CLOCKS(S)) dut (
    .clk, .en, .bias_ok, .hp_code, .lp_code,
    .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .ready, .hp_sel, .lp_sel
  );

  always begin
    #(T / 2);
    if (clk_run) clk = ~clk;
  end

  always @(negedge clk) last_fall = $realtime;
  always @(posedge clk) last_rise = $realtime;

  // MONITORS
  always @(lp_sel)
    if (en && $realtime != last_fall && $realtime > 0) begin
      failed++;
      $display("FAIL %0t: lp_sel changed away from a falling clk edge", $time);
    end

  always @(hp_sel)
    if (en && $realtime != last_rise && $realtime > 0) begin
      failed++;
      $display("FAIL %0t: hp_sel changed away from a rising clk edge", $time);
    end

  always @(hp_sel or lp_sel)
    if (watch_code && (hp_sel == 4'd0 || hp_sel == 4'd15 || lp_sel == 4'd0 || lp_sel == 4'd15)) begin
      failed++;
      $display("FAIL %0t: sel showed %0d/%0d during a code change", $time, hp_sel, lp_sel);
    end

  // CHECK HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  function automatic logic [13:0] outputs();
    return {pd, rst_hp, rst_lp, leak_connect, leak_clear, ready, hp_sel, lp_sel};
  endfunction

  function automatic logic [13:0] off_outputs();
    return {6'b111000, 4'hf, 4'hf};
  endfunction

  function automatic logic [3:0] taken(input logic [3:0] code);
    return (code == 4'd0) ? 4'd1 : code;
  endfunction

  // State outputs at falling edge k after en rose, with RESET entered at edge first_reset, as
  // {pd, rst_hp, rst_lp, leak request, ready, hp_sel, lp_sel}. After FAST the leak request is set
  // at one edge in 16, the first 15 edges after the gain stage's release.
  function automatic logic [12:0] state_outputs(input int k, input int first_reset);
    int j;
    logic leak_run;
    j = k - first_reset;
    leak_run = (j >= R) && ((j - R) % 16 == 15);
    if (k < 3)              return {5'b11100, 4'hf, 4'hf};
    if (j < 0)              return {5'b01100, 4'hf, 4'hf};
    if (j < R)              return {2'b01, j < L, 2'b00, 4'hf, 4'hf};
    if (j < R + F)          return {5'b00010, 4'hf, 4'hf};
    if (j < R + F + S)      return {3'b000, leak_run, 1'b0, taken(hp_code), 4'hf};
    return {3'b000, leak_run, 1'b1, taken(hp_code), taken(lp_code)};
  endfunction

  // Outputs seen just after falling edge k. The resets are released, and the leak requests and
  // hp_sel move, at the rising edge that follows the state change, so those pins show the previous
  // edge's value.
  function automatic logic [13:0] expected(input int k, input int first_reset);
    logic [12:0] current, previous;
    current = state_outputs(k, first_reset);
    previous = state_outputs(k - 1, first_reset);
    return {current[12], current[11] | previous[11], current[10] | previous[10], previous[9], previous[9], current[8],
            previous[7:4], current[3:0]};
  endfunction

  // WAKE-UP CHECK
  // Called just after en rises. bias_ok rises at falling edge 3 + bias_delay (on_edge) or 0.3 clk
  // after it, and every output is compared clock by clock until a few clocks into RUN.
  task automatic check_wake(input int bias_delay, input bit on_edge, input string name);
    logic [13:0] seen [1:64];
    int total, bias_edge, bad_late, bad_early, errors;
    bias_edge = 3 + bias_delay;
    total = bias_edge + 3 + R + F + S + 3;
    for (int k = 1; k <= total; k++) begin
      @(negedge clk);
      if (k == bias_edge && on_edge) bias_ok = 1'b1;
      #1;
      seen[k] = outputs();
      if (k == bias_edge && !on_edge) #(0.3 * T) bias_ok = 1'b1;
    end
    bad_late = 0;
    bad_early = 0;
    for (int k = 1; k <= total; k++) begin
      if (seen[k] !== expected(k, bias_edge + 3)) bad_late++;
      if (seen[k] !== expected(k, bias_edge + 2)) bad_early++;
    end
    errors = on_edge ? ((bad_late < bad_early) ? bad_late : bad_early) : bad_late;
    if (errors != 0)
      for (int k = 1; k <= total; k++)
        $display("  %s edge %0d: pd rh rl lc lr ready = %b, sel %0d/%0d, expected %b", name, k,
                 seen[k][13:8], seen[k][7:4], seen[k][3:0], expected(k, bias_edge + 3));
    check(errors == 0, {name, ": wake-up sequence"});
  endtask

  task automatic check_off(input string name);
    check(outputs() === off_outputs(), {name, ": outputs in the OFF state"});
  endtask

  initial begin
    // POWER-UP WITH NO CLOCK
    // en falls just after time zero, so that the registers' clears, which RTL models on the edge of
    // en, act before any clock edge, as the level-sensitive clears of the flops do in silicon.
    #0.5 en = 1'b0;
    #5;
    check((^outputs()) !== 1'bx, "power-up: no unknown output with en low and no clock");
    check_off("power-up");
    clk_run = 1'b1;

    // NORMAL WAKE-UP
    @(negedge clk);
    #(0.1 * T) en = 1'b1;
    check_wake(1, 1'b0, "normal");

    // LEAK PERIOD IN RUN
    begin
      int last, gaps;
      last = -1;
      gaps = 0;
      for (int k = 0; k < 40; k++) begin
        @(negedge clk);
        #1;
        if (leak_connect) begin
          if (last >= 0 && k - last != 16) gaps++;
          last = k;
        end
      end
      check(last >= 16 && gaps == 0, "leak once in 16 clocks in RUN");
    end

    // BIAS_OK LATE
    #(0.4 * T) en = 1'b0;
    bias_ok = 1'b0;
    #1 check_off("late bias_ok, en low");
    #(2 * T) en = 1'b1;
    check_wake(20, 1'b0, "late bias_ok");

    // BIAS_OK AT A FALLING EDGE
    for (int d = 1; d <= 3; d++) begin
      #(0.4 * T) en = 1'b0;
      bias_ok = 1'b0;
      #(1.5 * T) en = 1'b1;
      check_wake(d, 1'b1, $sformatf("bias_ok at edge %0d", d));
    end

    // SHORT EN-LOW PULSES
    for (int p = 0; p < 3; p++)
      for (int w = 0; w < 4; w++) begin
        real phase, width;
        string name;
        phase = (p == 0) ? 0.07 : (p == 1) ? 0.52 : 0.91;
        width = (w == 0) ? 0.1 : (w == 1) ? 0.45 : (w == 2) ? 1.3 : 2.5;
        name = $sformatf("en-low pulse %.2f clk at phase %.2f", width, phase);
        @(negedge clk);
        #(phase * T) en = 1'b0;
        bias_ok = 1'b0;
        #1 check_off(name);
        #(width * T - 1) check_off(name);
        en = 1'b1;
        check_wake(1, 1'b0, name);
      end

    // CLOCK STOPPED AFTER EN FALLS
    @(negedge clk);
    #(0.3 * T) en = 1'b0;
    bias_ok = 1'b0;
    #(0.2 * T) clk_run = 1'b0;
    #(5 * T) check_off("clock stopped");
    check(dut.state == 3'd0, "clock stopped: state register in OFF");
    clk_run = 1'b1;
    #(0.6 * T) en = 1'b1;
    check_wake(1, 1'b0, "after clock stop");

    // CODE CHANGE WITH BIT SKEW
    for (int skew = 0; skew < 3; skew++) begin
      hp_code = 4'd7;
      lp_code = 4'd7;
      repeat (4) @(negedge clk);
      check(hp_sel == 4'd7 && lp_sel == 4'd7, "code 7 taken");
      watch_code = 1'b1;
      @(posedge clk);
      #(T / 2 - 0.5);
      case (skew)
        0: begin hp_code[3] = 1'b1; lp_code[2:0] = 3'b000; #1; hp_code[2:0] = 3'b000; lp_code[3] = 1'b1; end
        1: begin hp_code[2:0] = 3'b000; lp_code[3] = 1'b1; #1; hp_code[3] = 1'b1; lp_code[2:0] = 3'b000; end
        default: begin hp_code = 4'd8; lp_code = 4'd8; end
      endcase
      repeat (4) @(negedge clk);
      #1 check(hp_sel == 4'd8 && lp_sel == 4'd8, $sformatf("code 8 taken after skew case %0d", skew));
      watch_code = 1'b0;
    end

    // CODE ZERO
    hp_code = 4'd0;
    lp_code = 4'd0;
    repeat (4) @(negedge clk);
    #1 check(hp_sel == 4'd1 && lp_sel == 4'd1, "code 0 taken as 1");
    #(0.4 * T) en = 1'b0;
    bias_ok = 1'b0;
    #(2 * T) en = 1'b1;
    check_wake(1, 1'b0, "wake with code 0");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
