// Register block of pll_ctrl on the 8-bit bus.
module ctrl_regs (
  input  logic            ref_clk,
  input  logic            rst_n,
  input  logic [3:0]      addr,
  input  logic [7:0]      wdata,
  input  logic            we,
  output logic [7:0]      rdata,
  output logic            restart,
  output logic            force_band,
  output logic [2:0]      forced_band,
  output logic [1:0]      window,
  input  logic            lock,
  input  logic            loss,
  input  logic            cal_fail,
  input  logic            gear,
  input  logic [2:0]      state,
  input  logic [2:0]      band,
  input  logic [1:0]      searches,
  input  logic [7:0]      search_valid,
  input  logic [7:0][7:0] search_error,
  input  logic [15:0]     monitor
);

  // ADDRESSES
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] STATUS       = 4'h1;
  localparam logic [3:0] BAND         = 4'h2;
  localparam logic [3:0] SEARCH_VALID = 4'h3;
  localparam logic [3:0] ERROR_FIRST  = 4'h4;
  localparam logic [3:0] ERROR_LAST   = 4'hb;
  localparam logic [3:0] MONITOR_LOW  = 4'hc;
  localparam logic [3:0] MONITOR_HIGH = 4'hd;

  logic        loss_sticky;
  logic [15:0] monitor_held;
  logic        low_read;
  logic        low_read_last;
  logic        low_read_first;
  logic [7:0]  selected;
  logic [2:0]  error_code;

  assign error_code = 3'(addr - ERROR_FIRST);

  // MONITOR HOLD
  // The result is taken whole on the first edge of a low-byte read only. A master that holds the
  // address across an update then still reads both bytes of the same result.
  assign low_read       = !we && addr == MONITOR_LOW;
  assign low_read_first = low_read && !low_read_last;

  // WRITES
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      restart     <= 1'b0;
      force_band  <= 1'b0;
      forced_band <= 3'd0;
      window      <= 2'd0;
      loss_sticky <= 1'b0;
    end else begin
      restart <= we && addr == CONTROL && wdata[0];
      if (we && addr == CONTROL) begin
        force_band  <= wdata[1];
        window      <= wdata[3:2];
        forced_band <= wdata[6:4];
      end
      // A loss in the same cycle as the clear wins, so none is missed.
      if (loss)
        loss_sticky <= 1'b1;
      else if (we && addr == STATUS && wdata[1])
        loss_sticky <= 1'b0;
    end

  // READS
  always_comb
    case (addr)
      CONTROL:      selected = {1'b0, forced_band, window, force_band, 1'b0};
      STATUS:       selected = {1'b0, state, gear, cal_fail, loss_sticky, lock};
      BAND:         selected = {2'b00, searches, 1'b0, band};
      SEARCH_VALID: selected = search_valid;
      MONITOR_LOW:  selected = low_read_first ? monitor[7:0] : monitor_held[7:0];
      MONITOR_HIGH: selected = monitor_held[15:8];
      default:      selected = (addr >= ERROR_FIRST && addr <= ERROR_LAST)
                               ? search_error[error_code] : 8'h00;
    endcase

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      rdata         <= 8'h00;
      monitor_held  <= 16'h0000;
      low_read_last <= 1'b0;
    end else begin
      rdata         <= selected;
      low_read_last <= low_read;
      if (low_read_first)
        monitor_held <= monitor;
    end

endmodule
