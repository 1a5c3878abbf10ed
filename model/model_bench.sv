`timescale 1ps/1fs

// Top of the model bench runs: reset release, then a fixed run length.
module model_bench;

  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  real        stop_s = 30.0e-6;
  real        reset_s = 20.0e-9;

  pll_model model (.rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata));

  initial begin
    void'($value$plusargs("stop_s=%f", stop_s));
    void'($value$plusargs("reset_s=%f", reset_s));
    #(reset_s * 1.0e12) rst_n = 1'b1;
  end

  initial begin
    #1;
    #(stop_s * 1.0e12 - 1.0);
    $display("searches = %0d", model.searches);
    $display("assertion_failures = %0d", model.assertion_failures);
    $display("lock = %0d", model.lock === 1'b1);
    $display("cal_fail = %0d", model.cal_fail === 1'b1);
    $display("band = %0d", model.m_band);
    $finish;
  end

endmodule
