// Self-checking testbench of the wake-up sequencer.

`timescale 1ns / 1ps

module squelch_seq_tb;

  localparam real Period = 30517.578;
  localparam real Settle = 10.0;  // covers the unit delays of the gate-level netlist

  logic       clk      = 1'b0;
  logic       pd       = 1'b1;
  logic [4:0] trim_pin = 5'd0;
  logic       band_pin = 1'b0;
  logic       bias_en, hold, ready, band;
  logic [4:0] trim;
  int         failures = 0;

  squelch_seq dut (.*);

  always #(Period / 2) clk = ~clk;

  task automatic expect_outputs(input logic bias_exp, hold_exp, ready_exp,
                                       input string step, input int edges = 0);
    if ({bias_en, hold, ready} !== {bias_exp, hold_exp, ready_exp}) begin
      failures++;
      $display("FAIL %s: bias_en=%b hold=%b ready=%b, edge %0d after PD fell", step, bias_en,
               hold, ready, edges);
    end
  endtask

  task automatic expect_code(input logic [5:0] code, input string step);
    if ({band, trim} !== code) begin
      failures++;
      $display("FAIL %s: band=%b trim=%b, expected %b", step, band, trim, code);
    end
  endtask

  task automatic wake_and_check;
    for (int k = 1; k <= 30; k++) begin
      @(posedge clk);
      #(Settle);
      if (k < 3)
        expect_outputs(1'b0, 1'b1, 1'b0, "synchroniser", k);
      else if (k < 11)
        expect_outputs(1'b1, 1'b1, 1'b0, "bias phase", k);
      else if (k < 27)
        expect_outputs(1'b1, 1'b0, 1'b0, "settle phase", k);
      else
        expect_outputs(1'b1, 1'b0, 1'b1, "ready", k);
    end
    expect_code({band_pin, trim_pin}, "registers after the wake-up");
  endtask

  // The third edge after the pins move applies the code and restarts the 16 settle periods.
  task automatic change_and_check(input logic [5:0] code);
    #(0.3 * Period) {band_pin, trim_pin} = code;
    for (int k = 1; k <= 20; k++) begin
      @(posedge clk);
      #(Settle);
      if (k < 3)
        expect_outputs(1'b1, 1'b0, 1'b1, "code in the synchroniser", k);
      else if (k < 19)
        expect_outputs(1'b1, 1'b0, 1'b0, "code settling", k);
      else
        expect_outputs(1'b1, 1'b0, 1'b1, "ready after the code", k);
    end
    expect_code(code, "registers after the change");
  endtask

  initial begin
    // POWER-UP WITH PD HIGH
    #(3.3 * Period);
    expect_outputs(1'b0, 1'b1, 1'b0, "power-down");
    expect_code(6'd0, "power-down");

    // FULL WAKE-UP
    {band_pin, trim_pin} = 6'b1_10110;
    pd = 1'b0;
    wake_and_check();

    // CODE CHANGES WHILE READY
    change_and_check(6'b0_01101);
    change_and_check(6'b1_01101);

    // PD PULSE IN THE BIAS PHASE
    #(0.4 * Period) pd = 1'b1;
    #(Settle) expect_outputs(1'b0, 1'b1, 1'b0, "asynchronous clear");
    expect_code(6'd0, "asynchronous clear");
    pd = 1'b0;
    repeat (5) @(posedge clk);
    #(0.3 * Period) pd = 1'b1;
    #(Settle) expect_outputs(1'b0, 1'b1, 1'b0, "clear in bias phase");
    #(0.5 * Period) pd = 1'b0;
    wake_and_check();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
