// Wake-up sequencer for one clutchband channel, run on the falling edge of clk, with the outputs that gate the phases re-timed for clock_gen.
`timescale 1ns/1ps

module sequencer #(
  parameter int RESET_CLOCKS = 6, LP_RESET_CLOCKS = 1, FAST_CLOCKS = 12, SETTLE_CLOCKS = 2
) (
  input  logic       clk, en, bias_ok,
  input  logic [3:0] hp_code, lp_code,
  output logic       pd, rst_hp, rst_lp, leak_connect, leak_clear, ready,
  output logic [3:0] hp_sel, lp_sel
);

  // STATES
  // OFF and SYNC differ in one bit and drive the same outputs, so the state register may leave
  // OFF at an edge close to the release of its asynchronous clear without harm.
  localparam logic [2:0] OFF = 3'd0, SYNC = 3'd1, BIAS = 3'd2, RESET = 3'd3,
                         FAST = 3'd4, SETTLE = 3'd5, RUN = 3'd6;

  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [2:0] state_next;
  logic [7:0] count, count_next;
  logic [3:0] leak_count, leak_count_next;
  logic       en_meta, en_sync, bias_meta, bias_sync;
  logic [3:0] hp_sample, hp_last, hp_taken, hp_taken_next;
  logic [3:0] lp_sample, lp_last, lp_taken, lp_taken_next;
  logic       pd_q, rst_hp_q, rst_lp_q, leak_q, ready_q;
  logic       rst_hp_late, rst_lp_late, leak_connect_q, leak_clear_q;
  logic [3:0] hp_sel_late;
  logic [3:0] hp_sel_q, lp_sel_q;

  // SYNCHRONISERS
  always_ff @(negedge clk or negedge en)
    if (!en) begin
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      en_meta   <= 1'b1;
      en_sync   <= en_meta;
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end

  // NEXT STATE
  always_comb begin
    state_next = state;
    case (state)
      OFF:     state_next = SYNC;
      SYNC:    if (en_sync) state_next = BIAS;
      BIAS:    if (bias_sync) state_next = RESET;
      RESET:   if (count == 8'(RESET_CLOCKS - 1)) state_next = FAST;
      FAST:    if (count == 8'(FAST_CLOCKS - 1)) state_next = SETTLE;
      SETTLE:  if (count == 8'(SETTLE_CLOCKS - 1)) state_next = RUN;
      RUN:     state_next = RUN;
      default: state_next = OFF;
    endcase
    count_next = (state_next == state) ? count + 8'd1 : 8'd0;
  end

  // LEAK COUNTER
  // Cleared while the gain stage is held, so the first leak event after its release falls 16 clocks
  // later, whatever FAST did in between.
  always_comb leak_count_next = (state_next <= RESET) ? 4'd0 : leak_count + 4'd1;

  // CODE CAPTURE
  // The biquad keeps code 15 through SETTLE, so it follows the end of FAST at its fastest, and
  // takes the pin code with ready; every branch scales with the code, so the change adds no step.
  // A code is taken only after two successive samples agree, and code 0 becomes 1 because a
  // zero leak array leaves the gain stage without a DC path.
  always_comb begin
    hp_taken_next = hp_taken;
    lp_taken_next = lp_taken;
    if (hp_sample == hp_last) hp_taken_next = (hp_sample == 4'd0) ? 4'd1 : hp_sample;
    if (lp_sample == lp_last) lp_taken_next = (lp_sample == 4'd0) ? 4'd1 : lp_sample;
  end

  // STATE AND OUTPUT REGISTERS
  always_ff @(negedge clk or negedge en)
    if (!en) begin
      state     <= OFF;
      count     <= 8'd0;
      leak_count <= 4'd0;
      hp_sample <= 4'hf;
      hp_last   <= 4'hf;
      hp_taken  <= 4'hf;
      lp_sample <= 4'hf;
      lp_last   <= 4'hf;
      lp_taken  <= 4'hf;
      pd_q      <= 1'b1;
      rst_hp_q  <= 1'b1;
      rst_lp_q  <= 1'b1;
      leak_q    <= 1'b0;
      ready_q   <= 1'b0;
      hp_sel_q  <= 4'hf;
      lp_sel_q  <= 4'hf;
    end else begin
      state     <= state_next;
      count     <= count_next;
      leak_count <= leak_count_next;
      hp_sample <= hp_code;
      hp_last   <= hp_sample;
      hp_taken  <= hp_taken_next;
      lp_sample <= lp_code;
      lp_last   <= lp_sample;
      lp_taken  <= lp_taken_next;
      pd_q      <= (state_next == OFF) || (state_next == SYNC);
      rst_hp_q  <= (state_next <= RESET);
      rst_lp_q  <= (state_next < RESET) ||
                   ((state_next == RESET) && (count_next < 8'(LP_RESET_CLOCKS)));
      leak_q    <= (state_next == FAST) || ((state_next > RESET) && (leak_count_next == 4'd0));
      ready_q   <= (state_next == RUN);
      hp_sel_q  <= (state_next >= SETTLE) ? hp_taken_next : 4'hf;
      lp_sel_q  <= (state_next == RUN) ? lp_taken_next : 4'hf;
    end

  // RE-TIMING FOR THE PHASES
  // clock_gen holds no state. The resets are released, and the leak connect request moves, at the
  // rising edge, ahead of p1; the clear request follows half a clock later, ahead of p2. hp_sel
  // also moves at the rising edge, where a leak event can only be in its clear, which acts on
  // every unit whatever the code, and never in the tail of its connect.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      rst_hp_late    <= 1'b1;
      rst_lp_late    <= 1'b1;
      leak_connect_q <= 1'b0;
      hp_sel_late    <= 4'hf;
    end else begin
      rst_hp_late    <= rst_hp_q;
      rst_lp_late    <= rst_lp_q;
      leak_connect_q <= leak_q;
      hp_sel_late    <= hp_sel_q;
    end

  always_ff @(negedge clk or negedge en)
    if (!en) leak_clear_q <= 1'b0;
    else     leak_clear_q <= leak_connect_q;

  // OUTPUTS
  // Every output is also forced by en low directly, so it is known from power-up even when
  // the clear of the registers has seen no edge of en.
  assign pd     = pd_q | ~en;
  assign rst_hp = rst_hp_q | rst_hp_late | ~en;
  assign rst_lp = rst_lp_q | rst_lp_late | ~en;
  assign ready  = ready_q & en;
  assign leak_connect = leak_connect_q & en;
  assign leak_clear   = leak_clear_q & en;
  assign hp_sel = en ? hp_sel_late : 4'hf;
  assign lp_sel = en ? lp_sel_q : 4'hf;

endmodule
