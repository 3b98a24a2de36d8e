// Calibration and lock logic of the Howvane PLL, clocked at half the reference.
module howvane_logic
  import howvane_pkg::*;
(
  input  logic       ref_clk,     // 150 MHz reference
  input  logic       div8,        // 300 MHz divider tap, asynchronous
  input  logic       slip,        // PFD slip pulses, asynchronous
  input  logic       rst_n,
  output logic       clk_logic,   // register bus clock

  // REGISTER BUS
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  // ANALOG CONTROLS
  output logic [2:0] band,
  output logic [3:0] trim,
  output logic       vco_en,
  output logic       cp_en,
  output logic       preset,
  output logic       bias_en,

  // STATUS
  output logic       lock,
  output logic       lol,
  output logic       cal_done,
  output logic       cal_fail
);

  logic rst_logic_n, rst_div8_n;

  logic [7:0]  bias_cycles, settle_cycles, trim_window, trim_target, ilfd_offset, band_window;
  logic [11:0] band_target, timeout;
  logic [3:0]  lock_tolerance, lol_tolerance, move_min, preset_wait;
  logic        lol_clear;

  logic                       window_start, window_valid, window_slip, window_gate;
  logic [7:0]                 window_length;
  logic [COUNT_BITS-1:0]      window_count;
  logic [EDGE_COUNT_BITS-1:0] count_rise, count_fall;
  logic                       done_rise, done_fall, done_rise_sync, done_fall_sync;
  logic                       slip_event;

  logic ref_lost, ref_lost_sync, ref_lost_ack, ref_lost_event;
  logic lock_held, lol_held;

  // CLOCKS AND RESETS
  clock_reset clocks (
    .ref_clk(ref_clk), .div8(div8), .rst_n(rst_n),
    .clk_logic(clk_logic), .rst_logic_n(rst_logic_n), .rst_div8_n(rst_div8_n)
  );

  // EDGE COUNTER
  edge_counter counter (
    .div8(div8), .rst_div8_n(rst_div8_n), .gate(window_gate),
    .count_rise(count_rise), .count_fall(count_fall),
    .done_rise(done_rise), .done_fall(done_fall)
  );

  synchroniser done_rise_sync_ff (.clk(clk_logic), .rst_n(rst_logic_n), .d(done_rise), .q(done_rise_sync));
  synchroniser done_fall_sync_ff (.clk(clk_logic), .rst_n(rst_logic_n), .d(done_fall), .q(done_fall_sync));

  slip_catcher slips (.slip(slip), .clk(clk_logic), .rst_n(rst_logic_n), .slip_event(slip_event));

  window counting_window (
    .clk(clk_logic), .rst_n(rst_logic_n),
    .start(window_start), .length(window_length), .slip_event(slip_event),
    .count_rise(count_rise), .count_fall(count_fall),
    .done_rise(done_rise_sync), .done_fall(done_fall_sync),
    .gate(window_gate), .valid(window_valid), .count(window_count), .slip(window_slip)
  );

  // REFERENCE WATCHDOG
  watchdog ref_watchdog (
    .div8(div8), .rst_div8_n(rst_div8_n), .clk_logic(clk_logic),
    .acknowledge(ref_lost_ack), .ref_lost(ref_lost)
  );

  synchroniser ref_lost_sync_ff (.clk(clk_logic), .rst_n(rst_logic_n), .d(ref_lost), .q(ref_lost_sync));

  always_ff @(posedge clk_logic or negedge rst_logic_n)
    if (!rst_logic_n) ref_lost_ack <= 1'b0;
    else              ref_lost_ack <= ref_lost_sync;

  assign ref_lost_event = ref_lost_sync & ~ref_lost_ack;

  // SEQUENCER
  sequencer control (
    .clk(clk_logic), .rst_n(rst_logic_n),
    .bias_cycles(bias_cycles), .settle_cycles(settle_cycles),
    .trim_window(trim_window), .trim_target(trim_target), .ilfd_offset(ilfd_offset),
    .band_window(band_window), .band_target(band_target),
    .lock_tolerance(lock_tolerance), .lol_tolerance(lol_tolerance), .move_min(move_min),
    .preset_wait(preset_wait), .timeout(timeout), .lol_clear(lol_clear),
    .window_start(window_start), .window_length(window_length),
    .window_valid(window_valid), .window_count(window_count), .window_slip(window_slip),
    .ref_lost(ref_lost_event),
    .band(band), .trim(trim), .bias_en(bias_en), .vco_en(vco_en), .cp_en(cp_en), .preset(preset),
    .lock(lock_held), .lol(lol_held), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  // The logic clock stops with the reference, so the watchdog flag from the div8 domain
  // reaches lock and lol directly.
  assign lock = lock_held & ~ref_lost;
  assign lol  = lol_held | ref_lost;

  // REGISTERS
  registers register_block (
    .clk(clk_logic), .rst_n(rst_logic_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .lock(lock_held), .lol(lol_held), .cal_done(cal_done), .cal_fail(cal_fail),
    .ref_lost(ref_lost_sync), .band(band), .trim(trim), .last_count(window_count),
    .lol_clear(lol_clear),
    .bias_cycles(bias_cycles), .settle_cycles(settle_cycles),
    .trim_window(trim_window), .trim_target(trim_target), .ilfd_offset(ilfd_offset),
    .band_window(band_window), .band_target(band_target),
    .lock_tolerance(lock_tolerance), .lol_tolerance(lol_tolerance), .move_min(move_min),
    .preset_wait(preset_wait), .timeout(timeout)
  );

endmodule
