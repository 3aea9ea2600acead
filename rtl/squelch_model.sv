// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fits of the model bench at tt in each band, written by model/model_defaults.py.
    parameter real F0[32] = '{
        14819.3, 14270.3, 13762.7, 13287.9, 12850.7, 12441.3, 12053.9, 11688.3,
        11353.8, 11028.9, 10723.3, 10433.0, 10161.7, 9904.1, 9657.1, 9421.1,
        9207.0, 8992.3, 8788.2, 8592.3, 8407.6, 8228.1, 8056.9, 7894.1,
        7740.2, 7587.9, 7442.2, 7301.3, 7167.5, 7036.7, 6911.1, 6789.5},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7501.2, 7223.1, 6966.1, 6725.7, 6504.3, 6295.9, 6100.1, 5915.0,
        5745.7, 5581.2, 5426.5, 5279.6, 5142.2, 5010.7, 4886.3, 4766.9,
        4658.5, 4549.8, 4446.5, 4347.4, 4253.9, 4163.1, 4076.4, 3993.0,
        3915.9, 3838.8, 3765.0, 3693.8, 3626.0, 3559.9, 3496.3, 3434.8},  // Hz at each code, band 1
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
