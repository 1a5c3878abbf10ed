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
  int         force_band = -1;

  pll_model model (.rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata));

  initial begin
    void'($value$plusargs("stop_s=%f", stop_s));
    void'($value$plusargs("reset_s=%f", reset_s));
    #(reset_s * 1.0e12) rst_n = 1'b1;

    // Forced band through CONTROL, taken when the start-up wait ends. The force is cleared once
    // lock is declared, so that a later loss searches as in the product.
    if ($value$plusargs("force_band=%d", force_band) && force_band >= 0) begin
      write_control({1'b0, 3'(force_band), 2'b00, 1'b1, 1'b0});
      wait (model.lock === 1'b1);
      write_control(8'h00);
    end
  end

  task automatic write_control(input logic [7:0] value);
    @(negedge model.ref_clk);
    addr = 4'h0;
    wdata = value;
    we = 1'b1;
    @(negedge model.ref_clk);
    we = 1'b0;
  endtask

  initial begin
    #1;
    #(stop_s * 1.0e12 - 1.0);
    $display("searches = %0d", model.searches);
    $display("assertion_failures = %0d", model.assertion_failures);
    $display("lock = %0d", model.lock === 1'b1);
    $display("cal_fail = %0d", model.cal_fail === 1'b1);
    $display("band = %0d", model.m_band);
    $display("vtune_high_after_step = %.6f", model.vtune_high_after_step);
    $display("vtune_low_after_step = %.6f", model.vtune_low_after_step);
    $display("tuning_clamps = %0d", model.tuning_clamps);
    $display("acquisition_vtune_low_before_step = %.6f", model.acquisition[0][0]);
    $display("acquisition_vtune_high_before_step = %.6f", model.acquisition[0][1]);
    $display("acquisition_c1_low_before_step = %.6f", model.acquisition[0][2]);
    $display("acquisition_c1_high_before_step = %.6f", model.acquisition[0][3]);
    $display("acquisition_vtune_low_after_step = %.6f", model.acquisition[1][0]);
    $display("acquisition_vtune_high_after_step = %.6f", model.acquisition[1][1]);
    $display("acquisition_c1_low_after_step = %.6f", model.acquisition[1][2]);
    $display("acquisition_c1_high_after_step = %.6f", model.acquisition[1][3]);
    $finish;
  end

endmodule
