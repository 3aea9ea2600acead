// A tone through the model at its default parameters, written for the records too long for CI.
`timescale 1ns / 1ps

module model_tone;

  localparam real Step = 1.0e-6;  // s, the model's own default
  localparam real HalfStepNs = Step * 1.0e9 / 2.0;
  localparam real Pi = 3.14159265358979;

  logic tick = 1'b0;
  logic [4:0] trim = '0;
  real vin = 0.0;
  real vout;

  real amplitude;  // Vpp differential
  real frequency;  // Hz
  int code, settle, steps, file;
  string path;

  squelch_model #(.STEP(Step)) model (
      .tick(tick), .en(1'b1), .hold(1'b0), .trim(trim), .band(1'b0), .vin(vin), .vout(vout));

  // RUN SETTINGS
  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency) ||
        !$value$plusargs("code=%d", code) || !$value$plusargs("settle=%d", settle) ||
        !$value$plusargs("steps=%d", steps) || !$value$plusargs("out=%s", path))
      $fatal(1, "model_tone: needs +amplitude +frequency +code +settle +steps +out");
    if (code < 0 || code > 31) $fatal(1, "model_tone: code %0d is not a trim code", code);
    trim = code[4:0];
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model_tone: cannot write %s", path);

    // SETTLE, THEN RECORD
    for (int n = 0; n < settle + steps; n++) begin
      vin = amplitude / 2.0 * $sin(2.0 * Pi * frequency * n * Step);
      #(HalfStepNs) tick = 1'b1;
      #(HalfStepNs) tick = 1'b0;
      if (n >= settle) $fwrite(file, "%.17e\n", vout);
    end
    $fclose(file);
    $finish;
  end

endmodule
