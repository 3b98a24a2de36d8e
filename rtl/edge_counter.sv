// Window counter on both edges of div8, each edge with its own counter and window synchroniser.
module edge_counter
  import howvane_pkg::*;
(
  input  logic                       div8,
  input  logic                       rst_div8_n,
  input  logic                       gate,          // from the logic clock domain
  output logic [EDGE_COUNT_BITS-1:0] count_rise,
  output logic [EDGE_COUNT_BITS-1:0] count_fall,
  output logic                       done_rise,     // toggles once the window has closed
  output logic                       done_fall
);

  localparam logic [EDGE_COUNT_BITS-1:0] COUNT_FULL = '1;

  logic gate_rise, gate_rise_last;
  logic gate_fall, gate_fall_last;
  logic gate_fall_meta;

  // RISING EDGES
  synchroniser rise_window (.clk(div8), .rst_n(rst_div8_n), .d(gate), .q(gate_rise));

  always_ff @(posedge div8 or negedge rst_div8_n)
    if (!rst_div8_n) begin
      gate_rise_last <= 1'b0;
      count_rise     <= '0;
      done_rise      <= 1'b0;
    end else begin
      gate_rise_last <= gate_rise;
      if (gate_rise && !gate_rise_last)
        count_rise <= 1;
      else if (gate_rise && count_rise != COUNT_FULL)
        count_rise <= count_rise + 1'b1;
      if (gate_rise_last && !gate_rise)
        done_rise <= ~done_rise;
    end

  // FALLING EDGES
  always_ff @(negedge div8 or negedge rst_div8_n)
    if (!rst_div8_n) begin
      gate_fall_meta <= 1'b0;
      gate_fall      <= 1'b0;
      gate_fall_last <= 1'b0;
      count_fall     <= '0;
      done_fall      <= 1'b0;
    end else begin
      gate_fall_meta <= gate;
      gate_fall      <= gate_fall_meta;
      gate_fall_last <= gate_fall;
      if (gate_fall && !gate_fall_last)
        count_fall <= 1;
      else if (gate_fall && count_fall != COUNT_FULL)
        count_fall <= count_fall + 1'b1;
      if (gate_fall_last && !gate_fall)
        done_fall <= ~done_fall;
    end

endmodule
