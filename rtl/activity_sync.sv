// Activity of the helper loop, sampled on both reference edges, with the latch clear.
module activity_sync (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fll_act,
  output logic fll_clear,
  output logic active      // the latch was set during the previous cycle
);

  logic sample_rise;
  logic sample_fall;
  logic high_toggle;
  logic low_toggle;
  logic high_phase;

  // The qualified DN pulse of pfd_dz ends at the rising edge and the UP pulse after it, so a
  // clear held across the rising edge loses DN activity and one held through the high phase
  // loses UP activity. The latch is sampled on both edges, and each phase is cleared only
  // when the sample that opened it was set.
  sync_cell rise_cell (
    .clock(ref_clk), .reset_n(rst_n), .data(fll_act), .sample(sample_rise)
  );

  sync_cell fall_cell (
    .clock(~ref_clk), .reset_n(rst_n), .data(fll_act), .sample(sample_fall)
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      high_toggle <= 1'b0;
      active      <= 1'b0;
    end else begin
      high_toggle <= ~high_toggle;
      active      <= sample_rise | sample_fall;
    end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      low_toggle <= 1'b0;
    else
      low_toggle <= high_toggle;

  // Phase from flops rather than from ref_clk itself, so the clear never races the samples.
  assign high_phase = high_toggle ^ low_toggle;
  assign fll_clear  = high_phase ? sample_rise : sample_fall;

endmodule
