// Register block on the logic clock: search and lock settings, status and codes.
module registers
  import howvane_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [3:0]            addr,
  input  logic [7:0]            wdata,
  input  logic                  we,
  output logic [7:0]            rdata,

  // STATUS IN
  input  logic                  lock,
  input  logic                  lol,
  input  logic                  cal_done,
  input  logic                  cal_fail,
  input  logic                  ref_lost,
  input  logic [2:0]            band,
  input  logic [3:0]            trim,
  input  logic [COUNT_BITS-1:0] last_count,
  output logic                  lol_clear,

  // SETTINGS OUT
  output logic [7:0]            bias_cycles,
  output logic [7:0]            settle_cycles,
  output logic [7:0]            trim_window,
  output logic [7:0]            trim_target,
  output logic [7:0]            ilfd_offset,
  output logic [7:0]            band_window,
  output logic [11:0]           band_target,
  output logic [3:0]            lock_tolerance,
  output logic [3:0]            lol_tolerance,
  output logic [3:0]            move_min,
  output logic [3:0]            preset_wait,
  output logic [11:0]           timeout
);

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_cycles    <= DEFAULT_BIAS_CYCLES;
      settle_cycles  <= DEFAULT_SETTLE_CYCLES;
      trim_window    <= DEFAULT_TRIM_WINDOW;
      trim_target    <= DEFAULT_TRIM_TARGET;
      ilfd_offset    <= DEFAULT_ILFD_OFFSET;
      band_window    <= DEFAULT_BAND_WINDOW;
      band_target    <= DEFAULT_BAND_TARGET;
      lock_tolerance <= DEFAULT_LOCK_TOLERANCE;
      lol_tolerance  <= DEFAULT_LOL_TOLERANCE;
      move_min       <= DEFAULT_MOVE_MIN;
      preset_wait    <= DEFAULT_PRESET_WAIT;
      timeout        <= DEFAULT_TIMEOUT;
      lol_clear      <= 1'b0;
    end else begin
      lol_clear <= we && addr == ADDR_STATUS && wdata[1];
      if (we)
        case (addr)
          ADDR_BIAS_CYCLES:    bias_cycles       <= wdata;
          ADDR_SETTLE_CYCLES:  settle_cycles     <= wdata;
          ADDR_TRIM_WINDOW:    trim_window       <= wdata;
          ADDR_TRIM_TARGET:    trim_target       <= wdata;
          ADDR_ILFD_OFFSET:    ilfd_offset       <= wdata;
          ADDR_BAND_WINDOW:    band_window       <= wdata;
          ADDR_BAND_TARGET_LO: band_target[7:0]  <= wdata;
          ADDR_BAND_TARGET_HI: band_target[11:8] <= wdata[3:0];
          ADDR_THRESHOLDS:     {lol_tolerance, lock_tolerance} <= wdata;
          ADDR_RETRY:          {preset_wait, move_min} <= wdata;
          ADDR_TIMEOUT_LO:     timeout[7:0]      <= wdata;
          ADDR_TIMEOUT_HI:     timeout[11:8]     <= wdata[3:0];
          default: ;
        endcase
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        ADDR_STATUS:         rdata <= {3'b000, ref_lost, cal_fail, cal_done, lol, lock};
        ADDR_CODES:          rdata <= {1'b0, band, trim};
        ADDR_COUNT_LOW:      rdata <= last_count[7:0];
        ADDR_COUNT_HIGH:     rdata <= {3'b000, last_count[12:8]};
        ADDR_BIAS_CYCLES:    rdata <= bias_cycles;
        ADDR_SETTLE_CYCLES:  rdata <= settle_cycles;
        ADDR_TRIM_WINDOW:    rdata <= trim_window;
        ADDR_TRIM_TARGET:    rdata <= trim_target;
        ADDR_ILFD_OFFSET:    rdata <= ilfd_offset;
        ADDR_BAND_WINDOW:    rdata <= band_window;
        ADDR_BAND_TARGET_LO: rdata <= band_target[7:0];
        ADDR_BAND_TARGET_HI: rdata <= {4'h0, band_target[11:8]};
        ADDR_THRESHOLDS:     rdata <= {lol_tolerance, lock_tolerance};
        ADDR_RETRY:          rdata <= {preset_wait, move_min};
        ADDR_TIMEOUT_LO:     rdata <= timeout[7:0];
        ADDR_TIMEOUT_HI:     rdata <= {4'h0, timeout[11:8]};
        default:             rdata <= '0;
      endcase

endmodule
