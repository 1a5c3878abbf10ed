`timescale 1ps/1fs

// Check of the logic bench's synchroniser model: fixed outside its aperture, either value inside.
module sync_cell_aperture_tb;

  logic clock = 1'b0;
  logic reset_n = 1'b0;
  logic data = 1'b0;
  logic sample;

  sync_cell flop (.clock(clock), .reset_n(reset_n), .data(data), .sample(sample));

  // Each point toggles data at its offset from every rising edge, 10 ns apart.
  task automatic run_point(input real offset_ps, input string name);
    int fresh = 0;
    int stale = 0;
    int resolved_before;
    resolved_before = flop.resolved;
    repeat (64) begin
      if (offset_ps < 0.0) begin
        #(5000.0 + offset_ps) data = ~data;
        #(-offset_ps) clock = 1'b1;
      end else begin
        #5000.0 clock = 1'b1;
        #(offset_ps) data = ~data;
      end
      #1000.0;
      if (sample === data) fresh++;
      else stale++;
      #(4000.0 - (offset_ps < 0.0 ? 0.0 : offset_ps)) clock = 1'b0;
    end
    $display("%s_fresh = %0d", name, fresh);
    $display("%s_stale = %0d", name, stale);
    $display("%s_resolved = %0d", name, flop.resolved - resolved_before);
  endtask

  initial begin
    #100.0 reset_n = 1'b1;
    run_point(-200.0, "early");
    run_point(-20.0, "early_inside");
    run_point(20.0, "late_inside");
    run_point(200.0, "late");
    $finish;
  end

endmodule
