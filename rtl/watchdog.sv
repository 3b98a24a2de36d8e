// Reference watchdog clocked by div8, so a stopped reference cannot leave lock standing.
module watchdog (
  input  logic div8,
  input  logic rst_div8_n,
  input  logic clk_logic,        // the reference divided by two
  input  logic acknowledge,      // from the logic clock domain
  output logic ref_lost
);

  localparam logic [3:0] STALL_LIMIT = 4'd8;  // div8 cycles

  logic ref_toggle, ref_toggle_last, acknowledge_sync;
  logic [3:0] stall;

  synchroniser ref_sync (.clk(div8), .rst_n(rst_div8_n), .d(clk_logic),   .q(ref_toggle));
  synchroniser ack_sync (.clk(div8), .rst_n(rst_div8_n), .d(acknowledge), .q(acknowledge_sync));

  always_ff @(posedge div8 or negedge rst_div8_n)
    if (!rst_div8_n) begin
      ref_toggle_last <= 1'b0;
      stall           <= '0;
      ref_lost        <= 1'b0;
    end else begin
      ref_toggle_last <= ref_toggle;
      if (ref_toggle != ref_toggle_last)
        stall <= '0;
      else if (stall != STALL_LIMIT)
        stall <= stall + 1'b1;

      if (stall == STALL_LIMIT)
        ref_lost <= 1'b1;
      else if (acknowledge_sync)
        ref_lost <= 1'b0;
    end

endmodule
