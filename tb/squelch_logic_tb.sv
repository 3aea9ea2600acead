// Self-checking testbench of the wake-up sequencer and its code registers driving the channel model.

`timescale 1ns / 1ps

module squelch_logic_tb;

  localparam real ClockPeriod = 1.0e9 / 32768.0;  // ns
  localparam real StepPeriod  = 1000.0;           // ns, one model step
  localparam real Settle      = 1.0;              // ns after an edge before outputs are read
  localparam int  SyncEdges   = 2;
  localparam int  BiasEdges   = 8;
  localparam int  SettleEdges = 16;
  localparam int  ReadyEdge   = SyncEdges + BiasEdges + SettleEdges + 1;
  localparam int  HoldLowEdge = SyncEdges + BiasEdges + 1;
  localparam int  ApplyEdges  = 3;                // pins to registers, counted from the pin change

  localparam real Pi          = 3.14159265358979;
  localparam real BandHz[2]   = '{10.0e3, 5.0e3};
  localparam real ToneVolts   = 25.0e-3;          // differential peak, 50 mVpp
  localparam real SettledAt   = 500.0e3;          // ns after READY
  localparam real ToneLimitDb = 1.0;

  logic       clk      = 1'b0;
  logic       tick     = 1'b0;
  logic       pd       = 1'b1;
  logic [4:0] trim_pin = 5'd0;
  logic       band_pin = 1'b0;
  logic       bias_en, hold, ready, band;
  logic [4:0] trim;
  real        tone_hz  = BandHz[0];
  real        vin      = 0.0;
  real        vout;

  int  failures = 0;
  int  wake     = 0;   // wake-up number, counts PD falls
  int  edges    = 0;   // rising clock edges since PD fell
  real pd_fell_at, first_edge_at;

  squelch_seq dut (.clk, .pd, .trim_pin, .band_pin, .bias_en, .hold, .ready, .trim, .band);

  squelch_model model (.tick, .en(bias_en), .hold, .trim, .band, .vin, .vout);

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
  endtask

  // CLOCK AND MODEL STEPS
  always #(ClockPeriod / 2.0) clk = ~clk;
  always #(StepPeriod / 2.0) tick = ~tick;

  // The tone is set half a step ahead, so the model reads it at its own step time.
  always @(negedge tick)
    vin = ToneVolts * $sin(2.0 * Pi * tone_hz * ($realtime + StepPeriod / 2.0) * 1.0e-9);

  // READY AND REGISTERS WHILE PD IS HIGH
  always @(posedge ready)
    if (pd) fail("READY rose while PD is high");

  always @(posedge pd) begin
    #(Settle);
    if (pd && {bias_en, hold, ready, band, trim} !== 9'b010_0_00000)
      fail($sformatf("PD did not clear at once: bias_en=%b hold=%b ready=%b band=%b trim=%0d",
                     bias_en, hold, ready, band, trim));
  end

  // REFERENCE OF THE APPLIED CODE
  // The pins seen at edge k are due in the registers after edge k + 2. A change of the due code
  // on an edge with hold already low restarts the settle phase, and READY is then due 16 edges on.
  logic [5:0] pins_seen[3];   // {band_pin, trim_pin} at the last three edges, newest first
  logic [5:0] code_due;
  int         ready_due;
  int         ready_fell_edge;
  real        pins_changed_at;
  logic       changed_with_hold_low;

  always @(negedge pd) begin
    wake++;
    edges = 0;
    pd_fell_at = $realtime;
    pins_seen = '{default: '0};
    code_due = '0;
    ready_due = ReadyEdge;
  end

  // A PD pulse restarts the whole wake-up, so the bound from a pin change no longer holds.
  always @(trim_pin or band_pin or posedge pd) begin
    pins_changed_at = $realtime;
    changed_with_hold_low = !pd && !hold;
  end

  always @(negedge ready)
    ready_fell_edge = edges;

  // PHASES AND REGISTERS AGAINST THE REFERENCE
  always @(posedge clk) begin
    automatic int   this_wake = wake;
    automatic logic pd_at_edge = pd;
    automatic int   k;
    automatic logic [8:0] expected;

    if (!pd) begin
      edges++;
      if (edges == 1) first_edge_at = $realtime;
      pins_seen[2] = pins_seen[1];
      pins_seen[1] = pins_seen[0];
      pins_seen[0] = {band_pin, trim_pin};
      if (edges > HoldLowEdge && pins_seen[2] != code_due) ready_due = edges + SettleEdges;
      code_due = pins_seen[2];
    end
    k = edges;
    #(Settle);

    if (pd) expected = 9'b010_0_00000;
    else if (k <= SyncEdges) expected = {3'b010, code_due};
    else if (k < HoldLowEdge) expected = {3'b110, code_due};
    else expected = {2'b10, k >= ready_due, code_due};

    // An edge whose PD moved inside the settle time is not judged.
    if (pd == pd_at_edge && wake == this_wake && {bias_en, hold, ready, band, trim} !== expected)
      fail($sformatf("%s: bias_en=%b hold=%b ready=%b band=%b trim=%0d, expected %b",
                     pd ? "clock edge with PD high" : $sformatf("edge %0d after PD fell", k),
                     bias_en, hold, ready, band, trim, expected));
  end

  // READY TIME
  always @(posedge ready) begin
    if (!pd) begin
      if (edges != ready_due)
        fail($sformatf("READY rose at edge %0d after PD fell, due at edge %0d", edges, ready_due));
      if ($realtime - first_edge_at - (ready_due - 1) * ClockPeriod > Settle ||
          $realtime - first_edge_at - (ready_due - 1) * ClockPeriod < -Settle)
        fail($sformatf("READY rose %.3f us after the first clock edge",
                       ($realtime - first_edge_at) / 1000.0));
      if (changed_with_hold_low &&
          $realtime - pins_changed_at > (ApplyEdges + SettleEdges) * ClockPeriod)
        fail($sformatf("READY rose %.3f us after the pins changed",
                       ($realtime - pins_changed_at) / 1000.0));
    end
  end

  // TONE AFTER READY
  function automatic int code_nearest(input logic band_select, input real hz);
    automatic int best = 0;
    for (int code = 1; code < 32; code++)
      if (band_select ? (model.F0_BAND1[code] - hz) ** 2 < (model.F0_BAND1[best] - hz) ** 2
                      : (model.F0[code] - hz) ** 2 < (model.F0[best] - hz) ** 2)
        best = code;
    return best;
  endfunction

  // Amplitude of the tone over one of its periods, by correlation at the model's steps.
  task automatic tone_amplitude(output real amplitude);
    automatic real in_phase = 0.0, quadrature = 0.0, phase;
    automatic int  steps = $rtoi(1.0e9 / (tone_hz * StepPeriod) + 0.5);
    repeat (steps) begin
      @(negedge tick);
      phase = 2.0 * Pi * tone_hz * ($realtime - StepPeriod / 2.0) * 1.0e-9;
      in_phase += vout * $cos(phase);
      quadrature += vout * $sin(phase);
    end
    amplitude = 2.0 / steps * $sqrt(in_phase ** 2 + quadrature ** 2);
  endtask

  // A centred tone must also carry the model's peak gain within the limit, which a band left
  // unapplied (a 5 kHz tone through the 10 kHz band) misses by about 9 dB.
  task automatic check_tone(input string what, input logic centred);
    automatic int  this_wake = wake;
    automatic real ready_at = $realtime;
    automatic real changed_at = pins_changed_at;
    automatic int  ready_edge = edges;
    automatic real first, settled, error_db, gain_db;

    tone_amplitude(first);
    #(ready_at + SettledAt - $realtime);
    tone_amplitude(settled);
    if (pd || wake != this_wake || pins_changed_at != changed_at || !ready) begin
      fail($sformatf("%s: PD, the pins or READY moved inside the tone windows", what));
      return;
    end

    // A silent channel would give 0 against 0, so the settled tone must carry the gain.
    if (!(settled > ToneVolts)) begin
      fail($sformatf("%s: settled tone of %.3g V is below the %.3g V input", what, settled,
                     ToneVolts));
      return;
    end
    error_db = 20.0 * $log10(first / settled);
    gain_db = 20.0 * $log10(settled / ToneVolts / model.GAIN);
    $display("%s: band %0d, trim %0d, READY at edge %0d, tone %.4f dB from settled at %.0f Hz, gain %.3f",
             what, band, trim, ready_edge, error_db, tone_hz, settled / ToneVolts);
    if (!(error_db <= ToneLimitDb && error_db >= -ToneLimitDb))
      fail($sformatf("%s: tone at READY %.3f dB from its settled amplitude", what, error_db));
    if (centred && !(gain_db <= ToneLimitDb && gain_db >= -ToneLimitDb))
      fail($sformatf("%s: gain %.3f dB from the model's peak gain at %.0f Hz", what, gain_db,
                     tone_hz));
  endtask

  // WAKE-UP STEPS
  task automatic at_phase(input real fraction);
    @(posedge clk);
    #(fraction * ClockPeriod);
  endtask

  task automatic set_pins(input logic band_select, input int code);
    band_pin = band_select;
    trim_pin = 5'(code);
    tone_hz  = BandHz[band_select];
  endtask

  // READY must rise at the given edge after PD fell, and no later than a few edges past it.
  task automatic await_ready(input string what, input int due_edge, input logic centred = 1'b1);
    // The count of edges is read after a short delay, since a PD fall in this time step has
    // not reset it yet.
    fork
      @(posedge ready);
      begin
        #(Settle);
        while (edges < due_edge + 2) @(posedge clk);
      end
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail($sformatf("%s: READY did not rise", what));
      return;
    end
    if (edges != due_edge)
      fail($sformatf("%s: READY rose at edge %0d, expected at edge %0d", what, edges, due_edge));
    check_tone(what, centred);
  endtask

  task automatic wake_fully(input string what);
    await_ready(what, ReadyEdge);
  endtask

  task automatic pulse_after(input int after_edges, input real fraction, input real length);
    repeat (after_edges - 1) @(posedge clk);
    at_phase(fraction);
    pd = 1'b1;
    #(length * ClockPeriod);
    pd = 1'b0;
  endtask

  // New pins while READY is high: READY falls on the third edge and rises 16 edges later.
  task automatic change_while_ready(input string what, input logic band_select, input int code,
                                    input real fraction);
    automatic int changed_edge;
    at_phase(fraction);
    changed_edge = edges;
    ready_fell_edge = -1;
    set_pins(band_select, code);
    repeat (ApplyEdges) @(posedge clk);
    #(Settle);
    if (ready !== 1'b0 || ready_fell_edge != changed_edge + ApplyEdges)
      fail($sformatf("%s: READY is %b and fell at edge %0d, expected to fall at edge %0d", what,
                     ready, ready_fell_edge, changed_edge + ApplyEdges));
    await_ready(what, changed_edge + ApplyEdges + SettleEdges);
  endtask

  // SCENARIO
  initial begin
    automatic int code_0 = code_nearest(1'b0, BandHz[0]);
    automatic int code_1 = code_nearest(1'b1, BandHz[1]);
    automatic int changed_edge;
    $display("trim code %0d in band 0 (F0 %.1f Hz), %0d in band 1 (F0 %.1f Hz)", code_0,
             model.F0[code_0], code_1, model.F0_BAND1[code_1]);
    if (code_1 == 0) fail("the band-1 code is 0, so the wake-up with a nonzero TRIM is not run");

    // POWER-UP WITH PD HIGH
    repeat (3) at_phase(0.3);
    set_pins(1'b0, code_0);

    // FULL WAKE-UP
    at_phase(0.41);
    pd = 1'b0;
    wake_fully("wake-up in band 0");

    // PD PULSE IN THE READY PHASE
    // The pins move while PD is high, which the cleared registers ignore.
    at_phase(0.62);
    pd = 1'b1;
    #(0.4 * ClockPeriod);
    trim_pin = 5'(code_0 ^ 5'd1);
    #(1.3 * ClockPeriod);
    trim_pin = 5'(code_0);
    #(0.2 * ClockPeriod);
    pd = 1'b0;
    wake_fully("PD pulse in the ready phase");

    // PD PULSE IN THE SYNCHRONISER PHASE
    at_phase(0.17);
    pd = 1'b1;
    #(0.6 * ClockPeriod);
    pd = 1'b0;
    pulse_after(2, 0.83, 0.3);
    wake_fully("PD pulse in the synchroniser phase");

    // PD PULSE IN THE BIAS PHASE
    at_phase(0.5);
    pd = 1'b1;
    #(0.25 * ClockPeriod);
    pd = 1'b0;
    pulse_after(SyncEdges + 4, 0.29, 2.6);
    wake_fully("PD pulse in the bias phase");

    // PD PULSE IN THE SETTLE PHASE
    at_phase(0.71);
    pd = 1'b1;
    #(0.5 * ClockPeriod);
    pd = 1'b0;
    pulse_after(SyncEdges + BiasEdges + 9, 0.05, 0.02);
    wake_fully("PD pulse in the settle phase");

    // BAND CHANGES WHILE RUNNING
    change_while_ready("band 0 to 1", 1'b1, code_1, 0.37);
    change_while_ready("band 1 to 0", 1'b0, code_0, 0.81);

    // WAKE-UP WITH A NONZERO TRIM IN BAND 1
    // The pins move while PD is high, so the registers take the code in the bias phase.
    at_phase(0.44);
    pd = 1'b1;
    #(0.7 * ClockPeriod);
    set_pins(1'b1, code_1);
    #(1.1 * ClockPeriod);
    pd = 1'b0;
    wake_fully("wake-up in band 1");

    // TRIM IN THE BIAS PHASE
    // The code applied at edge 7 leaves READY at edge 27.
    at_phase(0.52);
    pd = 1'b1;
    #(0.9 * ClockPeriod);
    pd = 1'b0;
    repeat (SyncEdges + 2) @(posedge clk);
    #(0.6 * ClockPeriod);
    trim_pin = 5'(code_1 ^ 5'd1);
    wake_fully("TRIM in the bias phase");

    // TRIM IN THE SETTLE PHASE
    // Pins moved after edge 15 are applied at edge 18, so READY is due at edge 34.
    at_phase(0.23);
    pd = 1'b1;
    #(0.4 * ClockPeriod);
    pd = 1'b0;
    repeat (HoldLowEdge + 4) @(posedge clk);
    #(0.3 * ClockPeriod);
    changed_edge = edges;
    trim_pin = 5'(code_1);
    await_ready("TRIM in the settle phase", changed_edge + ApplyEdges + SettleEdges);

    // FAST TOGGLING
    // Pins that move about every half period keep READY low until they are still.
    at_phase(0.15);
    changed_edge = edges;
    for (int step = 0; step < 24; step++) begin
      #(0.47 * ClockPeriod);
      set_pins(step[2], step % 3 == 0 ? code_1 : code_0 ^ (step % 32));
      if (edges > changed_edge + ApplyEdges && ready !== 1'b0)
        fail($sformatf("READY is high while the pins toggle, step %0d", step));
    end
    set_pins(1'b0, code_0);
    changed_edge = edges;
    await_ready("fast toggling", changed_edge + ApplyEdges + SettleEdges);

    // TRIM CAUGHT MID-CHANGE
    // Bit 0 moves before an edge and bit 1 after it, so the count restarts twice and READY
    // rises 17 edges after the first code is applied.
    at_phase(0.96);
    changed_edge = edges;
    trim_pin[0] = ~trim_pin[0];
    #(0.08 * ClockPeriod);
    trim_pin[1] = ~trim_pin[1];
    await_ready("TRIM caught mid-change", changed_edge + ApplyEdges + 1 + SettleEdges, 1'b0);

    // PD DURING A BAND CHANGE
    // Before the new band is applied, then in its settle phase. Each wakes in band 1.
    set_pins(1'b0, code_0);
    await_ready("back to band 0", edges + ApplyEdges + SettleEdges);
    at_phase(0.58);
    set_pins(1'b1, code_1);
    #(1.2 * ClockPeriod);
    pd = 1'b1;
    #(1.5 * ClockPeriod);
    pd = 1'b0;
    wake_fully("PD before the band is applied");

    at_phase(0.33);
    set_pins(1'b0, code_0);
    repeat (ApplyEdges + 5) @(posedge clk);
    #(0.64 * ClockPeriod);
    pd = 1'b1;
    set_pins(1'b1, code_1);
    #(0.8 * ClockPeriod);
    pd = 1'b0;
    wake_fully("PD in the settle phase of a band change");

    #(ClockPeriod);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung scenario must not end quietly.
  initial begin
    #(60.0e6);
    fail("scenario did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
