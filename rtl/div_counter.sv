// Divider edge counter, carried into the reference domain as a Gray code.
module div_counter (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,   // oscillator enable, a flop reset by rst_n
  input  logic        div32,
  output logic [15:0] count     // binary, three reference cycles late
);

  logic [15:0] binary;
  logic [15:0] gray;
  logic [15:0] gray_meta;
  logic [15:0] gray_sync;

  function automatic logic [15:0] to_gray(input logic [15:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [15:0] to_binary(input logic [15:0] value);
    logic [15:0] result;
    result[15] = value[15];
    for (int i = 14; i >= 0; i--)
      result[i] = result[i + 1] ^ value[i];
    return result;
  endfunction

  // DIVIDER DOMAIN
  // div32 does not run while the oscillator is off, so this domain is held clear by enable,
  // which falls with rst_n and is cleared again on the first reference edge of reset.
  // The Gray copy is a register of its own, so exactly one bit of the crossing bus moves an edge.
  always_ff @(posedge div32 or negedge enable)
    if (!enable) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 16'd1;
      gray   <= to_gray(binary + 16'd1);
    end

  // REFERENCE DOMAIN
  sync_cell #(.WIDTH(16)) gray_cell (
    .clock(ref_clk), .reset_n(rst_n), .data(gray), .sample(gray_meta)
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_sync <= gray_meta;
      count     <= to_binary(gray_sync);
    end

endmodule
