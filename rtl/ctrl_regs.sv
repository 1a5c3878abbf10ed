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

  logic       loss_sticky;
  logic [7:0] monitor_held;
  logic [7:0] selected;
  logic [2:0] error_code;

  assign error_code = 3'(addr - ERROR_FIRST);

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
      MONITOR_LOW:  selected = monitor[7:0];
      MONITOR_HIGH: selected = monitor_held;
      default:      selected = (addr >= ERROR_FIRST && addr <= ERROR_LAST)
                               ? search_error[error_code] : 8'h00;
    endcase

  // Read data is registered. The low byte and the held high byte are taken at the same edge,
  // so a high-byte read that follows returns the same result even if it updates in between.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      rdata        <= 8'h00;
      monitor_held <= 8'h00;
    end else begin
      rdata <= selected;
      if (!we && addr == MONITOR_LOW)
        monitor_held <= monitor[15:8];
    end

endmodule
