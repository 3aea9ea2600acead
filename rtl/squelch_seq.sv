// Wake-up sequencer of the squelch channel, cleared asynchronously by PD.

module squelch_seq (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic hold,
    output logic ready
);

  localparam int BiasPeriods   = 8;
  localparam int SettlePeriods = 16;

  logic [1:0] sync;
  logic [4:0] count;

  // PD must be high while VDD ramps, because PD is the only reset.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync    <= '0;
      count   <= '0;
      bias_en <= 1'b0;
      hold    <= 1'b1;
      ready   <= 1'b0;
    end else begin
      sync    <= {sync[0], 1'b1};
      bias_en <= sync[1];

      if (bias_en && !ready)
        count <= count + 5'd1;

      if (count == 5'(BiasPeriods - 1))
        hold <= 1'b0;

      if (count == 5'(BiasPeriods + SettlePeriods - 1))
        ready <= 1'b1;
    end
  end

endmodule
