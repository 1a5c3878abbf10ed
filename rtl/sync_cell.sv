// First flop of a synchroniser, a cell of its own so that a bench can model its aperture.
module sync_cell #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data,     // asynchronous to clock
  output logic [WIDTH-1:0] sample
);

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      sample <= '0;
    else
      sample <= data;

endmodule
