// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fit of the model bench at tt.
    parameter real F0[32] = '{
        14429.1, 13931.9, 13469.8, 13035.6, 12634.4, 12253.3, 11894.5, 11554.7,
        11243.0, 10938.9, 10652.0, 10378.6, 10122.6, 9876.7, 9642.3, 9417.8,
        9214.0, 9008.8, 8813.4, 8625.4, 8447.9, 8275.0, 8109.8, 7950.8,
        7802.4, 7654.8, 7513.3, 7376.3, 7246.0, 7118.5, 6996.0, 6877.0},  // Hz at each code
    parameter real GAIN = 7.403,  // peak gain, V/V
    parameter real Q    = 1.927,
    parameter real A3   = 0.0689, // cubic term of each transconductor, 1/V^2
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
