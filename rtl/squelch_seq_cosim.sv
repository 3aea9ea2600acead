// Sequencer with one input and one output vector, since vlnggen reorders scalar ports.

module squelch_seq_cosim (
    input  logic [7:0] din,   // {clk, pd, trim_pin[4:0], band_pin}, first d_cosim node is the MSB
    output logic [8:0] dout   // {bias_en, hold, ready, trim[4:0], band}
);

  squelch_seq seq (
      .clk     (din[7]),
      .pd      (din[6]),
      .trim_pin(din[5:1]),
      .band_pin(din[0]),
      .bias_en (dout[8]),
      .hold    (dout[7]),
      .ready   (dout[6]),
      .trim    (dout[5:1]),
      .band    (dout[0])
  );

endmodule
