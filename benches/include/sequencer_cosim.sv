// Vector wrapper that lets ngspice's d_cosim drive the sequencer.
`timescale 1ns/1ps

// d_cosim maps the first node of a bracket list to the most significant bit.
module sequencer_cosim (
  input  logic [10:0] to_logic,   // clk en bias_ok hp_code[3:0] lp_code[3:0]
  output logic [13:0] from_logic  // pd rst_hp rst_lp leak_connect leak_clear ready hp_sel[3:0] lp_sel[3:0]
);
  logic pd, rst_hp, rst_lp, leak_connect, leak_clear, ready;
  logic [3:0] hp_sel, lp_sel;

  sequencer core (
    .clk(to_logic[10]), .en(to_logic[9]), .bias_ok(to_logic[8]),
    .hp_code(to_logic[7:4]), .lp_code(to_logic[3:0]),
    .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .ready, .hp_sel, .lp_sel
  );

  assign from_logic = {pd, rst_hp, rst_lp, leak_connect, leak_clear, ready, hp_sel, lp_sel};
endmodule
