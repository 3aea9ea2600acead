// Sequencer with one input and one output vector, since vlnggen reorders scalar ports.

module squelch_seq_cosim (
    input  logic [1:0] din,   // {clk, pd}, d_cosim maps its first node to the MSB
    output logic [2:0] dout   // {bias_en, hold, ready}
);

  squelch_seq seq (
      .clk    (din[1]),
      .pd     (din[0]),
      .bias_en(dout[2]),
      .hold   (dout[1]),
      .ready  (dout[0])
  );

endmodule
