// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fits of the model bench at tt in each band, written by benches/model_defaults.py.
    parameter real F0[32] = '{
        14305.1, 13793.3, 13318.9, 12874.1, 12469.7, 12079.3, 11714.1, 11368.9,
        11052.5, 10744.6, 10454.7, 10178.8, 9924.4, 9675.6, 9440.0, 9214.6,
        9009.9, 8804.4, 8608.8, 8421.0, 8243.6, 8071.1, 7908.6, 7750.1,
        7601.9, 7455.1, 7314.5, 7178.5, 7049.2, 6922.8, 6801.4, 6683.6},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7240.3, 6981.2, 6741.0, 6515.8, 6309.1, 6112.5, 5927.7, 5752.9,
        5592.8, 5437.0, 5290.2, 5150.6, 5020.2, 4895.4, 4776.1, 4662.1,
        4558.5, 4454.5, 4355.5, 4260.5, 4170.7, 4083.4, 4000.1, 3920.7,
        3845.6, 3771.4, 3700.2, 3631.4, 3566.0, 3502.1, 3440.6, 3381.1},  // Hz at each code, band 1
    parameter real GAIN = 7.297,  // peak gain, V/V
    parameter real Q    = 1.819,
    parameter real A3   = 0.0729, // cubic term of each transconductor, 1/V^2
    parameter real STEP = 1.0e-6  // s
) (
    input  logic       tick,   // one step per rising edge
    input  logic       en,
    input  logic       hold,
    input  logic [4:0] trim,
    input  logic       band,
    input  real        vin,    // differential, V
    output real        vout    // differential, V
);

  localparam real Pi = 3.14159265358979;

  real bp, lp, vin_last;

  // Each transconductor's output current over Gm. A3 is negative where a corner expands.
  function automatic real transfer(input real v);
    return v - A3 * v * v * v;
  endfunction

  // STATE EQUATIONS
  //   g(v) = v - A3 v^3
  //   dbp/dt = w0 (GAIN/Q g(vin) - g(bp)/Q - g(lp))
  //   dlp/dt = w0 g(bp)
  //   w0 = 2 pi F0[trim] in band 0, 2 pi F0_BAND1[trim] in band 1
  // The trapezoidal step of the linear part is the bilinear transform. The cubic parts enter
  // from the previous step, since they are small beside the linear terms.
  always_ff @(posedge tick) begin
    if (!en || hold) begin
      bp <= 0.0;
      lp <= 0.0;
    end else begin
      real f0, w0, k, excess, lp_next, bp_next;
      f0 = band ? F0_BAND1[trim] : F0[trim];
      w0 = 2.0 / STEP * $tan(Pi * f0 * STEP);  // prewarped, so the peak stays at f0
      k  = w0 * STEP / 2.0;
      excess = GAIN / Q * (transfer(vin) - vin) - (transfer(bp) - bp) / Q - (transfer(lp) - lp);
      bp_next = (bp * (1.0 - k / Q - k * k) + k * GAIN / Q * (vin + vin_last) - 2.0 * k * lp
                 + 2.0 * k * excess - 2.0 * k * k * (transfer(bp) - bp)) / (1.0 + k / Q + k * k);
      lp_next = lp + k * (bp + bp_next) + 2.0 * k * (transfer(bp) - bp);
      bp <= bp_next;
      lp <= lp_next;
    end
    vin_last <= vin;
  end

  assign vout = (en && !hold) ? bp : 0.0;

endmodule
