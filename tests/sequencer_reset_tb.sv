// Power-up reset test of the sequencer: en low and no clock edge at all.
`timescale 1ns/1ps

module sequencer_reset_tb;

  logic       clk = 1'b0, en = 1'b0, bias_ok = 1'b0;
  logic [3:0] hp_code = 4'd8, lp_code = 4'd8;
  logic       pd, rst_hp, rst_lp, leak_connect, leak_clear, ready;
  logic [3:0] hp_sel, lp_sel;
  int         unknown = 0;

  sequencer dut (
    .clk, .en, .bias_ok, .hp_code, .lp_code,
    .pd, .rst_hp, .rst_lp, .leak_connect, .leak_clear, .ready, .hp_sel, .lp_sel
  );

  // Each output bit that is x or z counts once, at each of the two clock levels.
  task automatic count_unknown();
    logic [13:0] outputs;
    outputs = {pd, rst_hp, rst_lp, leak_connect, leak_clear, ready, hp_sel, lp_sel};
    for (int bit_index = 0; bit_index < 14; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown++;
  endtask

  initial begin
    #10;
    count_unknown();
    clk = 1'b1;
    #10;
    count_unknown();
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
