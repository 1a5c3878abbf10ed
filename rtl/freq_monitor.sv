// Frequency monitor: divider edges over 2^k reference cycles.
module freq_monitor (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [15:0] div_count,
  input  logic [1:0]  window,   // k = 9 + window
  output logic [15:0] result
);

  logic [12:0] timer;
  logic [12:0] length;
  logic [15:0] start;

  assign length = 13'd512 << window;

  // A shorter window takes effect at once, because the timer ends on reaching or passing it.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      timer  <= '0;
      start  <= '0;
      result <= '0;
    end else if (timer >= length - 13'd1) begin
      timer  <= '0;
      start  <= div_count;
      result <= div_count - start;
    end else begin
      timer <= timer + 13'd1;
    end

endmodule
