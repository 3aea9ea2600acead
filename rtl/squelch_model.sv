// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fit of the model bench at tt.
    parameter real F0[32] = '{
        14460.1, 13939.1, 13456.5, 13004.2, 12588.5, 12193.2, 11822.4, 11472.0,
        11150.9, 10838.6, 10544.6, 10264.9, 10004.1, 9753.0, 9514.3, 9286.1,
        9078.9, 8870.8, 8672.9, 8482.9, 8303.4, 8129.1, 7962.9, 7803.2,
        7653.4, 7505.0, 7362.9, 7225.5, 7094.9, 6967.3, 6844.6, 6725.7},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7230.1, 6969.6, 6728.2, 6502.1, 6294.2, 6096.6, 5911.2, 5736.0,
        5575.4, 5419.3, 5272.3, 5132.4, 5002.1, 4876.5, 4757.1, 4643.1,
        4539.4, 4435.4, 4336.4, 4241.4, 4151.7, 4064.6, 3981.4, 3901.6,
        3826.7, 3752.5, 3681.4, 3612.8, 3547.4, 3483.7, 3422.3, 3362.8},  // Hz at each code, band 1
    parameter real GAIN = 7.278,  // peak gain, V/V
    parameter real Q    = 1.836,
    parameter real A3   = 0.0719, // cubic term of each transconductor, 1/V^2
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
