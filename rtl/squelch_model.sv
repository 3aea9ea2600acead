// Real-number model of the squelch channel, a band-pass biquad stepped by the bilinear transform.

module squelch_model #(
    // Defaults are the fits of the model bench at tt in each band, written by model/model_defaults.py.
    parameter real F0[32] = '{
        14851.8, 14288.0, 13748.3, 13291.1, 12844.3, 12425.9, 12022.8, 11671.7,
        11252.0, 10925.6, 10638.2, 10362.5, 10110.7, 9849.7, 9620.1, 9394.0,
        9127.9, 8912.1, 8699.7, 8514.5, 8329.6, 8149.5, 7974.9, 7820.9,
        7683.2, 7529.7, 7392.4, 7258.4, 7134.3, 7001.8, 6885.1, 6768.7},  // Hz at each code
    parameter real F0_BAND1[32] = '{
        7527.3, 7241.1, 6967.2, 6735.1, 6508.3, 6295.0, 6090.7, 5912.6,
        5699.7, 5534.1, 5388.4, 5248.6, 5120.9, 4988.1, 4871.6, 4757.0,
        4622.1, 4512.7, 4405.1, 4311.2, 4217.5, 4126.2, 4037.6, 3959.4,
        3889.6, 3811.8, 3742.3, 3674.3, 3611.5, 3544.4, 3485.3, 3426.3},  // Hz at each code, band 1
    parameter real GAIN = 8.025,  // peak gain, V/V
    parameter real Q    = 2.020,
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
