// Reset test of the wake-up sequencer from unknown flops with PD high.

`timescale 1ns / 1ps

module squelch_seq_reset_tb;

  localparam real Period = 1.0e9 / 32768.0;  // ns
  localparam real Settle = 10.0;             // covers the unit delays of the gate-level netlist

  logic       clk      = 1'b0;
  logic       pd       = 1'b1;
  logic [4:0] trim_pin = 5'd0;
  logic       band_pin = 1'b0;
  logic       bias_en, hold, ready, band;
  logic [4:0] trim;
  int         samples  = 0;
  int         unknown  = 0;

  squelch_seq dut (.*);

  always #(Period / 2) clk = ~clk;

  task automatic sample(input string at);
    samples++;
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the outputs are
    // reduced by XOR instead.
    if ((^{bias_en, hold, ready, trim, band}) === 1'bx) begin
      unknown++;
      $display("UNKNOWN at %.3f us after %s: bias_en=%b hold=%b ready=%b trim=%b band=%b",
               $realtime / 1000.0, at, bias_en, hold, ready, trim, band);
    end
  endtask

  // SAMPLES
  always @(posedge clk) #(Settle) sample("rising clock edge");
  always @(negedge clk) #(Settle) sample("falling clock edge");
  always @(posedge pd) #(Settle) sample("PD rise");
  always @(negedge pd) #(Settle) sample("PD fall");

  // SCENARIO
  initial begin
    #(1.2 * Period) {band_pin, trim_pin} = 6'b1_01011;
    #(2.2 * Period) pd = 1'b0;

    // Full wake-up, a code change, then a PD pulse in the settle phase and a second wake-up.
    repeat (30) @(posedge clk);
    #(0.4 * Period) {band_pin, trim_pin} = 6'b0_10100;
    repeat (20) @(posedge clk);
    #(0.6 * Period) pd = 1'b1;
    #(0.3 * Period) pd = 1'b0;
    repeat (15) @(posedge clk);
    #(0.2 * Period) pd = 1'b1;
    #(2.5 * Period) pd = 1'b0;
    repeat (30) @(posedge clk);

    // A READY still low has not covered a wake-up, so the run gives no count. An unknown
    // READY is already counted.
    $display("samples = %0d", samples);
    if (ready !== 1'b0) $display("unknown_outputs = %0d", unknown);
    else $display("READY did not rise in the last wake-up");
    $finish;
  end

endmodule
