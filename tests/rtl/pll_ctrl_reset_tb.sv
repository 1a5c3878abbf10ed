// Reset test of pll_ctrl: every output must be known from reset onwards.
`timescale 1ns / 1ps

module pll_ctrl_reset_tb;

  logic       ref_clk = 1'b0;
  logic       div32 = 1'b0;
  logic       rst_n;
  logic       fll_act = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  logic       fll_clear;
  logic       en;
  logic [2:0] band;
  logic       preset;
  logic       acquire;
  logic       gear;
  logic       pump_en;
  logic       fll_en;
  logic       realign;
  logic       lock;
  logic       cal_fail;
  logic [7:0] rdata;

  pll_ctrl dut (.*);

  // CLOCKS
  // The divider runs 3% slow and out of phase, so its edges drift through the reference cycle.
  always #5.0 ref_clk = ~ref_clk;
  initial begin
    #1.3;
    forever #5.155 div32 = ~div32;
  end

  // ACTIVITY
  // A narrow pulse every seventh divider edge, at the divider edge itself.
  int divider_edges = 0;
  always @(posedge div32) begin
    divider_edges++;
    if (divider_edges % 7 == 0) begin
      fll_act = 1'b1;
      #0.3 fll_act = 1'b0;
    end
  end

  // CHECK
  logic [21:0] outputs;
  logic [21:0] ever_unknown = '0;
  int          samples = 0;

  assign outputs = {fll_clear, en, band, preset, acquire, gear, pump_en, fll_en, realign, lock,
                    cal_fail, rdata};

  always @(negedge ref_clk or posedge ref_clk) begin
    samples++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        ever_unknown[i] = 1'b1;
  end

  // SEQUENCE
  // Reset is asserted as an event after time zero, so the asynchronous reset really acts.
  initial begin
    #0.1 rst_n = 1'b0;
    #0.4;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        ever_unknown[i] = 1'b1;

    repeat (10) @(posedge ref_clk);
    rst_n <= 1'b1;

    // read every address, then write the control register
    repeat (40) @(posedge ref_clk);
    for (int a = 0; a < 16; a++) begin
      addr <= 4'(a);
      repeat (2) @(posedge ref_clk);
    end
    addr  <= 4'h0;
    wdata <= 8'h2c;
    we    <= 1'b1;
    @(posedge ref_clk);
    we <= 1'b0;
    repeat (400) @(posedge ref_clk);

    // reset again in mid-run, asserted between edges
    #2.2 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    rst_n <= 1'b1;
    repeat (200) @(posedge ref_clk);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    for (int i = 0; i < $bits(outputs); i++)
      if (ever_unknown[i])
        $display("unknown output bit %0d", i);
    $finish;
  end

endmodule
