// Catches each slip pulse of the PFD and hands it to the logic clock through a synchroniser.
module slip_catcher (
  input  logic slip,
  input  logic clk,
  input  logic rst_n,
  output logic slip_event        // one logic cycle per caught slip
);

  logic caught, caught_sync, clear;
  logic catch_reset;

  // The pulse clocks the catch flop, so a 1 ns slip is never missed between logic edges. A runt
  // near the PFD's threshold can leave the flop metastable, which the synchroniser absorbs.
  assign catch_reset = clear | ~rst_n;

  always_ff @(posedge slip or posedge catch_reset)
    if (catch_reset) caught <= 1'b0;
    else             caught <= 1'b1;

  synchroniser slip_sync (.clk(clk), .rst_n(rst_n), .d(caught), .q(caught_sync));

  // HANDSHAKE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clear <= 1'b0;
    else        clear <= caught_sync;

  assign slip_event = caught_sync & ~clear;

endmodule
