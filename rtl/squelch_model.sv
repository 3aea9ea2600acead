// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fits of the model bench at tt in each band, written by benches/model_defaults.py.
    parameter real F0[32] = '{
        14818.7, 14269.8, 13762.2, 13287.4, 12850.2, 12440.8, 12053.5, 11687.9,
        11353.5, 11028.6, 10723.0, 10432.7, 10161.4, 9903.8, 9656.9, 9420.9,
        9206.8, 8992.1, 8788.0, 8592.2, 8407.4, 8227.9, 8056.7, 7894.0,
        7740.1, 7587.8, 7442.0, 7301.1, 7167.3, 7036.6, 6911.0, 6789.3},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7501.0, 7223.0, 6966.0, 6725.6, 6504.2, 6295.8, 6100.0, 5914.9,
        5745.6, 5581.1, 5426.4, 5279.5, 5142.2, 5010.7, 4886.2, 4766.8,
        4658.5, 4549.8, 4446.5, 4347.4, 4253.9, 4163.1, 4076.4, 3993.0,
        3915.8, 3838.8, 3765.0, 3693.7, 3626.0, 3559.9, 3496.3, 3434.8},  // Hz at each code, band 1
    parameter real GAIN = 8.013,  // peak gain, V/V
    parameter real Q    = 1.996,
    parameter real A3   = 0.0665, // cubic term of each transconductor, 1/V^2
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
