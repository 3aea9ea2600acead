// Impulse response of the model at every trim code, written for the trim search.
`timescale 1ns / 1ps

module model_sweep #(
    parameter string NAME = "model",
    parameter bit BAND = 1'b0,
    parameter real F0[32] = '{32{10.0e3}},  // the band's own table
    parameter real GAIN = 7.4,
    parameter real Q = 2.0,
    parameter real A3 = 0.0,
    parameter real STEP = 1.0e-6,
    parameter real IMPULSE = 1.0e-3,  // V, one step long
    parameter int STEPS = 4096
);

  localparam real HalfStepNs = STEP * 1.0e9 / 2.0;

  logic tick = 1'b0;
  logic hold = 1'b1;
  logic done = 1'b0;
  logic [4:0] trim = '0;
  real vin = 0.0;
  real vout;

  // The table goes into its band's parameter and the other keeps its default, so a model that
  // read the wrong table would miss the fit.
  if (BAND) begin : band1
    squelch_model #(.F0_BAND1(F0), .GAIN(GAIN), .Q(Q), .A3(A3), .STEP(STEP)) model (
        .tick(tick), .en(1'b1), .hold(hold), .trim(trim), .band(1'b1), .vin(vin), .vout(vout));
  end else begin : band0
    squelch_model #(.F0(F0), .GAIN(GAIN), .Q(Q), .A3(A3), .STEP(STEP)) model (
        .tick(tick), .en(1'b1), .hold(hold), .trim(trim), .band(1'b0), .vin(vin), .vout(vout));
  end

  task automatic advance();
    #(HalfStepNs) tick = 1'b1;
    #(HalfStepNs) tick = 1'b0;
  endtask

  // EVERY CODE FROM REST
  initial begin
    int file;
    file = $fopen({NAME, ".txt"}, "w");
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      hold = 1'b1;
      vin = 0.0;
      repeat (4) advance();
      hold = 1'b0;
      for (int n = 0; n < STEPS; n++) begin
        vin = (n == 0) ? IMPULSE : 0.0;
        advance();
        $fwrite(file, "%0d %.17e\n", code, vout);
      end
    end
    $fclose(file);
    done = 1'b1;
  end

endmodule
