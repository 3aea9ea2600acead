// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fit of the model bench at tt.
    parameter real F0[32] = '{
        14461.9, 13940.8, 13458.0, 13005.6, 12589.8, 12194.5, 11823.6, 11473.1,
        11152.0, 10839.6, 10545.5, 10265.8, 10005.0, 9753.8, 9515.1, 9286.8,
        9079.6, 8871.5, 8673.6, 8483.5, 8304.0, 8129.6, 7963.4, 7803.7,
        7653.9, 7505.5, 7363.4, 7226.0, 7095.4, 6967.7, 6845.0, 6726.1},  // Hz at each code
    parameter real GAIN = 7.278,  // peak gain, V/V
    parameter real Q    = 1.836,
    parameter real A3   = 0.0719, // cubic term of each transconductor, 1/V^2
    parameter real STEP = 1.0e-6  // s
) (
    input  logic       tick,   // one step per rising edge
    input  logic       en,
    input  logic       hold,
    input  logic [4:0] trim,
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
  // The trapezoidal step of the linear part is the bilinear transform. The cubic parts enter
  // from the previous step, since they are small beside the linear terms.
  always_ff @(posedge tick) begin
    if (!en || hold) begin
      bp <= 0.0;
      lp <= 0.0;
    end else begin
      real w0, k, excess, lp_next, bp_next;
      w0 = 2.0 / STEP * $tan(Pi * F0[trim] * STEP);  // prewarped, so the peak stays at F0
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
