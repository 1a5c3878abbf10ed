// Reference watchdog, clocked by the divider, with its handshake back to the reference domain.
module ref_watchdog (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic enable,   // oscillator enable, a flop reset by rst_n
  input  logic div32,
  output logic missing,  // divider domain, from the trip until the reference domain has taken it
  output logic lost      // reference domain, one cycle as the loss is taken
);

  // Edges with no change before a trip. div32 runs at up to 1.15 times the reference in the
  // search, so a running reference leaves at most one such edge in a row.
  localparam int STALE_EDGES = 3;

  // REFERENCE DOMAIN
  // A two-bit Gray count moves one bit a reference edge. In lock div32 samples it within about
  // 0.2 ns of that edge, and a sample resolved either way still differs from the one two edges
  // before, which a single toggling bit would not.
  logic [1:0] gray;
  logic       missing_meta;
  logic       missing_sync;
  logic       taken;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      gray <= 2'b00;
    else
      gray <= {gray[0], ~gray[1]};

  sync_cell missing_cell (
    .clock(ref_clk), .reset_n(rst_n), .data(missing), .sample(missing_meta)
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      missing_sync <= 1'b0;
      taken        <= 1'b0;
    end else begin
      missing_sync <= missing_meta;
      taken        <= missing_sync;
    end

  assign lost = missing_sync && !taken;

  // DIVIDER DOMAIN
  // Held clear by enable, like the divider counter, so nothing trips while the oscillator is off.
  logic [1:0] gray_meta;
  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic       taken_meta;
  logic       taken_sync;
  logic [1:0] stale;
  logic [1:0] filled;   // edges since enable, until the pipeline holds real samples

  sync_cell #(.WIDTH(2)) gray_cell (
    .clock(div32), .reset_n(enable), .data(gray), .sample(gray_meta)
  );

  sync_cell taken_cell (
    .clock(div32), .reset_n(enable), .data(taken), .sample(taken_meta)
  );

  always_ff @(posedge div32 or negedge enable)
    if (!enable) begin
      gray_sync  <= 2'b00;
      gray_last  <= 2'b00;
      taken_sync <= 1'b0;
      stale      <= '0;
      filled     <= '0;
      missing    <= 1'b0;
    end else begin
      gray_sync  <= gray_meta;
      gray_last  <= gray_sync;
      taken_sync <= taken_meta;
      if (filled != 2'd3)
        filled <= filled + 2'd1;

      // The reset values of the pipeline are equal and are never counted as a stale sample.
      if (gray_sync != gray_last || filled != 2'd3)
        stale <= '0;
      else if (stale != 2'(STALE_EDGES))
        stale <= stale + 2'd1;

      // The flag holds until the reference domain has taken it.
      if (taken_sync)
        missing <= 1'b0;
      else if (gray_sync == gray_last && stale == 2'(STALE_EDGES - 1))
        missing <= 1'b1;
    end

endmodule
