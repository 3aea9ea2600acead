// Self-checking testbench of the wake-up sequencer driving the channel model.

`timescale 1ns / 1ps

module squelch_logic_tb;

  localparam real ClockPeriod = 1.0e9 / 32768.0;  // ns
  localparam real StepPeriod  = 1000.0;           // ns, one model step
  localparam real Settle      = 1.0;              // ns after an edge before outputs are read
  localparam int  SyncEdges   = 2;
  localparam int  BiasEdges   = 8;
  localparam int  SettleEdges = 16;
  localparam int  ReadyEdge   = SyncEdges + BiasEdges + SettleEdges + 1;

  localparam real Pi          = 3.14159265358979;
  localparam real ToneHz      = 10.0e3;
  localparam real ToneVolts   = 25.0e-3;          // differential peak, 50 mVpp
  localparam int  ToneSteps   = 100;              // one tone period of model steps
  localparam real SettledAt   = 500.0e3;          // ns after READY
  localparam real ToneLimitDb = 1.0;

  logic       clk  = 1'b0;
  logic       tick = 1'b0;
  logic       pd   = 1'b1;
  logic [4:0] trim = 5'd0;
  logic       bias_en, hold, ready;
  real        vin  = 0.0;
  real        vout;

  int  failures = 0;
  int  wake     = 0;   // wake-up number, counts PD falls
  int  edges    = 0;   // rising clock edges since PD fell
  real pd_fell_at, first_edge_at;

  squelch_seq dut (.clk, .pd, .bias_en, .hold, .ready);

  squelch_model model (.tick, .en(bias_en), .hold, .trim, .band(1'b0), .vin, .vout);

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  // CLOCK AND MODEL STEPS
  always #(ClockPeriod / 2.0) clk = ~clk;
  always #(StepPeriod / 2.0) tick = ~tick;

  // The tone is set half a step ahead, so the model reads it at its own step time.
  always @(negedge tick)
    vin = ToneVolts * $sin(2.0 * Pi * ToneHz * ($realtime + StepPeriod / 2.0) * 1.0e-9);

  // READY WHILE PD IS HIGH
  always @(posedge ready)
    if (pd) fail("READY rose while PD is high");

  always @(posedge pd) begin
    #(Settle);
    if (pd && {bias_en, hold, ready} !== 3'b010)
      fail($sformatf("PD did not clear at once: bias_en=%b hold=%b ready=%b", bias_en, hold,
                     ready));
  end

  // TRIM STATIC WHILE PD IS LOW
  always @(trim)
    if (!pd) fail($sformatf("TRIM changed to %0d while PD is low", trim));

  // PHASES AGAINST THE COUNT
  always @(negedge pd) begin
    wake++;
    edges = 0;
    pd_fell_at = $realtime;
  end

  always @(posedge clk) begin
    automatic int   this_wake = wake;
    automatic logic pd_at_edge = pd;
    automatic int   k;
    automatic logic [2:0] expected;

    if (!pd) begin
      edges++;
      if (edges == 1) first_edge_at = $realtime;
    end
    k = edges;
    #(Settle);

    if (pd) expected = 3'b010;
    else if (k <= SyncEdges) expected = 3'b010;
    else if (k <= SyncEdges + BiasEdges) expected = 3'b110;
    else if (k < ReadyEdge) expected = 3'b100;
    else expected = 3'b101;

    // An edge whose PD moved inside the settle time is not judged.
    if (pd == pd_at_edge && wake == this_wake && {bias_en, hold, ready} !== expected)
      fail($sformatf("%s: bias_en=%b hold=%b ready=%b, expected %b",
                     pd ? "clock edge with PD high" : $sformatf("edge %0d after PD fell", k),
                     bias_en, hold, ready, expected));
  end

  // READY TIME
  always @(posedge ready) begin
    if (!pd) begin
      if (edges != ReadyEdge)
        fail($sformatf("READY rose at edge %0d after PD fell, due at edge %0d", edges, ReadyEdge));
      if ($realtime - first_edge_at - (ReadyEdge - 1) * ClockPeriod > Settle ||
          $realtime - first_edge_at - (ReadyEdge - 1) * ClockPeriod < -Settle)
        fail($sformatf("READY rose %.3f us after the first clock edge",
                       ($realtime - first_edge_at) / 1000.0));
    end
  end

  // TONE AFTER READY
  function automatic int code_nearest(input real hz);
    automatic int best = 0;
    for (int code = 1; code < 32; code++)
      if ((model.F0[code] - hz) ** 2 < (model.F0[best] - hz) ** 2) best = code;
    return best;
  endfunction

  // Amplitude of the tone over one of its periods, by correlation at the model's steps.
  task automatic tone_amplitude(output real amplitude);
    automatic real in_phase = 0.0, quadrature = 0.0, phase;
    repeat (ToneSteps) begin
      @(negedge tick);
      phase = 2.0 * Pi * ToneHz * ($realtime - StepPeriod / 2.0) * 1.0e-9;
      in_phase += vout * $cos(phase);
      quadrature += vout * $sin(phase);
    end
    amplitude = 2.0 / ToneSteps * $sqrt(in_phase ** 2 + quadrature ** 2);
  endtask

  task automatic check_tone;
    automatic int  this_wake = wake;
    automatic real ready_at = $realtime;
    automatic real first, settled, error_db;

    tone_amplitude(first);
    #(ready_at + SettledAt - $realtime);
    tone_amplitude(settled);
    if (pd || wake != this_wake) begin
      fail("PD rose inside the tone windows");
      return;
    end

    // A silent channel would give 0 against 0, so the settled tone must carry the gain.
    if (!(settled > ToneVolts)) begin
      fail($sformatf("settled tone of %.3g V is below the %.3g V input", settled, ToneVolts));
      return;
    end
    error_db = 20.0 * $log10(first / settled);
    $display("PD fall %0d: READY %.3f us after it, tone %.4f dB from settled, gain %.3f",
             this_wake, (ready_at - pd_fell_at) / 1000.0, error_db, settled / ToneVolts);
    if (!(error_db <= ToneLimitDb && error_db >= -ToneLimitDb))
      fail($sformatf("tone at READY %.3f dB from its settled amplitude", error_db));
  endtask

  // WAKE-UP STEPS
  task automatic at_phase(input real fraction);
    @(posedge clk);
    #(fraction * ClockPeriod);
  endtask

  task automatic wake_fully;
    fork
      @(posedge ready);
      #((ReadyEdge + 2) * ClockPeriod);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail("READY did not rise");
      return;
    end
    check_tone();
  endtask

  task automatic pulse_after(input int after_edges, input real fraction, input real length);
    repeat (after_edges - 1) @(posedge clk);
    at_phase(fraction);
    pd = 1'b1;
    #(length * ClockPeriod);
    pd = 1'b0;
  endtask

  // SCENARIO
  initial begin
    automatic int code = code_nearest(ToneHz);
    $display("trim code %0d, F0 %.1f Hz", code, model.F0[code]);

    // POWER-UP WITH PD HIGH
    repeat (3) at_phase(0.3);
    trim = 5'(code);

    // FULL WAKE-UP
    at_phase(0.41);
    pd = 1'b0;
    wake_fully();

    // PD PULSE IN THE READY PHASE
    at_phase(0.62);
    pd = 1'b1;
    #(0.4 * ClockPeriod);
    trim = 5'(code ^ 5'd1);
    #(1.3 * ClockPeriod);
    trim = 5'(code);
    #(0.2 * ClockPeriod);
    pd = 1'b0;
    wake_fully();

    // PD PULSE IN THE SYNCHRONISER PHASE
    at_phase(0.17);
    pd = 1'b1;
    #(0.6 * ClockPeriod);
    pd = 1'b0;
    pulse_after(2, 0.83, 0.3);
    wake_fully();

    // PD PULSE IN THE BIAS PHASE
    at_phase(0.5);
    pd = 1'b1;
    #(0.25 * ClockPeriod);
    pd = 1'b0;
    pulse_after(SyncEdges + 4, 0.29, 2.6);
    wake_fully();

    // PD PULSE IN THE SETTLE PHASE
    at_phase(0.71);
    pd = 1'b1;
    #(0.5 * ClockPeriod);
    pd = 1'b0;
    pulse_after(SyncEdges + BiasEdges + 9, 0.05, 0.02);
    wake_fully();

    #(ClockPeriod);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung scenario must not end quietly.
  initial begin
    #(20.0e6);
    fail("scenario did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
