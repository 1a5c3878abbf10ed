// Control logic of the sub-sampling PLL, clocked by the reference.
module pll_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,      // asynchronous assert, synchronous release
  input  logic       div32,      // divider output, its own clock domain
  input  logic       fll_act,    // set-dominant activity latch of pfd_dz
  output logic       fll_clear,  // clears fll_act after the logic has sampled it
  output logic       en,         // bias and oscillator enable
  output logic [2:0] band,       // bank code, 0 is the highest band
  output logic       preset,     // holds vtune and c1 at mid-window during the search
  output logic       acquire,    // helper PFD without dead zone, sampler pump off
  output logic       gear,       // fast gear (3R/8 of the filter, both pumps raised)
  output logic       pump_en,    // sampler gm pump enable
  output logic       fll_en,     // helper charge-pump enable
  output logic       realign,    // holds div32 and pfd_dz for one cycle on entry into acquire
  output logic       lock,       // dropped at once by the reference watchdog
  output logic       cal_fail,
  input  logic [3:0] addr,       // 8-bit register bus
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata
);

  logic [15:0]      div_count;
  logic             active;
  logic             restart;
  logic             force_band;
  logic [2:0]       forced_band;
  logic [1:0]       window;
  logic [15:0]      monitor;
  logic             loss;
  logic [2:0]       state;
  logic [1:0]       searches;
  logic [7:0][7:0]  search_error;
  logic [7:0]       search_valid;
  logic             lock_declared;
  logic             reference_missing;
  logic             reference_lost;

  div_counter counter (
    .ref_clk, .rst_n, .enable(en), .div32,
    .count(div_count)
  );

  ref_watchdog watchdog (
    .ref_clk, .rst_n, .enable(en), .div32,
    .missing(reference_missing), .lost(reference_lost)
  );

  activity_sync activity (
    .ref_clk, .rst_n, .fll_act, .fll_clear, .active
  );

  freq_monitor frequency (
    .ref_clk, .rst_n, .div_count, .window,
    .result(monitor)
  );

  pll_sequencer sequencer (
    .ref_clk, .rst_n, .restart, .force_band, .forced_band, .div_count, .active, .reference_lost,
    .en, .band, .preset, .acquire, .gear, .pump_en, .fll_en, .lock(lock_declared), .cal_fail,
    .loss, .state, .searches, .search_error, .search_valid, .realign
  );

  // The reference domain has no clock while the reference is missing, so the watchdog's flag
  // gates lock directly. Both are flops, and the flag clears only after lock_declared has fallen.
  assign lock = lock_declared && !reference_missing;

  ctrl_regs registers (
    .ref_clk, .rst_n, .addr, .wdata, .we, .rdata,
    .restart, .force_band, .forced_band, .window,
    .lock(lock_declared), .loss, .cal_fail, .gear, .state, .band, .searches, .search_valid, .search_error,
    .monitor
  );

endmodule
