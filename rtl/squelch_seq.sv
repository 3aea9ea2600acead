// Wake-up sequencer of the squelch channel and its TRIM and BAND registers, cleared by PD.

module squelch_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic [4:0] trim_pin,
    input  logic       band_pin,
    output logic       bias_en,
    output logic       hold,
    output logic       ready,
    output logic [4:0] trim,
    output logic       band
);

  localparam int BiasPeriods   = 8;
  localparam int SettlePeriods = 16;

  logic [1:0] sync;
  logic [4:0] count, count_next;
  logic [5:0] code_meta, code_sync;  // {band, trim} through two flops
  logic       restart;

  // NEXT COUNT
  // A new code restarts the settle phase only once the integrators are released. In the bias
  // phase it is applied without a restart, so the first code after PD leaves the wake-up alone.
  always_comb begin
    restart = !hold && code_sync != {band, trim};
    if (restart)
      count_next = 5'(BiasPeriods);
    else if (bias_en && !ready)
      count_next = count + 5'd1;
    else
      count_next = count;
  end

  // PD must be high while VDD ramps, because PD is the only reset.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync         <= '0;
      code_meta    <= '0;
      code_sync    <= '0;
      {band, trim} <= '0;
      count        <= '0;
      bias_en      <= 1'b0;
      hold         <= 1'b1;
      ready        <= 1'b0;
    end else begin
      sync    <= {sync[0], 1'b1};
      bias_en <= sync[1];

      code_meta    <= {band_pin, trim_pin};
      code_sync    <= code_meta;
      {band, trim} <= code_sync;

      count <= count_next;
      hold  <= count_next < 5'(BiasPeriods);
      ready <= !restart && (ready || count_next == 5'(BiasPeriods + SettlePeriods));
    end
  end

endmodule
