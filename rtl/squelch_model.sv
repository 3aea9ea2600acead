// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fits of the model bench at tt in each band, written by model/model_defaults.py.
    parameter real F0[32] = '{
        14355.6, 13828.2, 13322.2, 12892.5, 12477.1, 12076.9, 11695.8, 11363.3,
        10965.2, 10654.9, 10381.5, 10118.8, 9881.9, 9629.2, 9409.6, 9193.3,
        8938.3, 8731.2, 8527.2, 8349.3, 8171.4, 7998.1, 7831.6, 7681.3,
        7548.4, 7400.2, 7267.6, 7138.0, 7018.0, 6889.7, 6776.7, 6663.9},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7275.4, 7007.7, 6750.9, 6532.8, 6319.6, 6118.1, 5924.8, 5756.2,
        5554.2, 5396.9, 5258.2, 5124.9, 5004.1, 4876.3, 4764.9, 4655.3,
        4526.0, 4421.0, 4317.7, 4227.5, 4137.3, 4049.4, 3964.8, 3888.6,
        3821.3, 3746.2, 3679.0, 3613.4, 3552.6, 3487.6, 3430.4, 3373.2},  // Hz at each code, band 1
    parameter real GAIN = 8.029,  // peak gain, V/V
    parameter real Q    = 2.021,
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
