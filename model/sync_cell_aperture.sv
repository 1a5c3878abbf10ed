`timescale 1ps/1fs

// Synchroniser flop for the logic bench, which resolves a sample inside its aperture at random.
module sync_cell #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] sample
);

  real              aperture_ps = 50.0;     // each side of the clock edge
  int               seed = 1;
  real              changed [0:WIDTH-1];    // latest change of each bit
  logic [WIDTH-1:0] previous;               // each bit's value before that change
  logic [WIDTH-1:0] latest;
  logic [WIDTH-1:0] at_edge;
  real              edge_time;
  int               resolved = 0;           // samples that fell inside the aperture

  initial begin
    void'($value$plusargs("aperture_ps=%f", aperture_ps));
    void'($value$plusargs("aperture_seed=%d", seed));
    for (int i = 0; i < WIDTH; i++) changed[i] = -1.0e12;
    latest = data;
    previous = data;
  end

  // CHANGES
  always @(data)
    for (int i = 0; i < WIDTH; i++)
      if (data[i] !== latest[i]) begin
        previous[i] = latest[i];
        latest[i] = data[i];
        changed[i] = $realtime;
      end

  // RESET
  always @(negedge reset_n) sample = '0;

  // SAMPLE
  // The decision waits one aperture past the edge, so a change just after it is seen as well.
  always @(posedge clock) begin
    edge_time = $realtime;
    at_edge = data;
    #(aperture_ps);
    if (reset_n === 1'b1) begin
      for (int i = 0; i < WIDTH; i++)
        if (changed[i] >= edge_time - aperture_ps) begin
          resolved++;
          if ($random(seed) & 1)
            at_edge[i] = at_edge[i] === data[i] ? previous[i] : data[i];
        end
      sample = at_edge;
    end
  end

endmodule
