// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    parameter real F0[32] = '{
        14279.0, 13789.0, 13332.0, 12904.0, 12502.0, 12124.0, 11768.0, 11432.0,
        11114.0, 10813.0, 10527.0, 10255.0, 9997.0, 9751.0, 9516.0, 9292.0,
        9078.0, 8873.0, 8677.0, 8489.0, 8309.0, 8136.0, 7970.0, 7810.0,
        7656.0, 7508.0, 7365.0, 7228.0, 7095.0, 6967.0, 6843.0, 6723.0},  // Hz at each code
    parameter real GAIN = 7.39,  // peak gain, V/V
    parameter real Q    = 2.0,
    parameter real A3   = 0.0,   // cubic term of each transconductor, 1/V^2
    parameter real STEP = 1.0e-6 // s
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

  // Each transconductor's output current over Gm, with its cubic compression.
  function automatic real transfer(input real v);
    return v - A3 * v * v * v;
  endfunction

  // STATE EQUATIONS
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
