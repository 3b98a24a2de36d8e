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

  // Each count is kept in two halves to meet 300 MHz. The carry into the upper half and the
  // saturation test are registered one count ahead, so a cycle holds one half's increment and the
  // restart mux.
  localparam int HALF = EDGE_COUNT_BITS / 2;
  localparam logic [HALF-1:0] LOW_BEFORE_CARRY = HALF'(2**HALF - 2);

  logic gate_rise, gate_rise_last;
  logic gate_fall, gate_fall_last;
  logic gate_fall_meta;
  logic carry_rise, full_rise;    // lower half all ones, whole count all ones
  logic carry_fall, full_fall;

  // RISING EDGES
  synchroniser rise_window (.clk(div8), .rst_n(rst_div8_n), .d(gate), .q(gate_rise));

  always_ff @(posedge div8 or negedge rst_div8_n)
    if (!rst_div8_n) begin
      gate_rise_last <= 1'b0;
      count_rise     <= '0;
      carry_rise     <= 1'b0;
      full_rise      <= 1'b0;
      done_rise      <= 1'b0;
    end else begin
      gate_rise_last <= gate_rise;
      if (gate_rise && !gate_rise_last) begin
        count_rise <= 1;
        carry_rise <= 1'b0;
        full_rise  <= 1'b0;
      end else if (gate_rise && !full_rise) begin
        count_rise[HALF-1:0] <= count_rise[HALF-1:0] + 1'b1;
        if (carry_rise)
          count_rise[EDGE_COUNT_BITS-1:HALF] <= count_rise[EDGE_COUNT_BITS-1:HALF] + 1'b1;
        carry_rise <= count_rise[HALF-1:0] == LOW_BEFORE_CARRY;
        full_rise  <= count_rise[HALF-1:0] == LOW_BEFORE_CARRY && &count_rise[EDGE_COUNT_BITS-1:HALF];
      end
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
      carry_fall     <= 1'b0;
      full_fall      <= 1'b0;
      done_fall      <= 1'b0;
    end else begin
      gate_fall_meta <= gate;
      gate_fall      <= gate_fall_meta;
      gate_fall_last <= gate_fall;
      if (gate_fall && !gate_fall_last) begin
        count_fall <= 1;
        carry_fall <= 1'b0;
        full_fall  <= 1'b0;
      end else if (gate_fall && !full_fall) begin
        count_fall[HALF-1:0] <= count_fall[HALF-1:0] + 1'b1;
        if (carry_fall)
          count_fall[EDGE_COUNT_BITS-1:HALF] <= count_fall[EDGE_COUNT_BITS-1:HALF] + 1'b1;
        carry_fall <= count_fall[HALF-1:0] == LOW_BEFORE_CARRY;
        full_fall  <= count_fall[HALF-1:0] == LOW_BEFORE_CARRY && &count_fall[EDGE_COUNT_BITS-1:HALF];
      end
      if (gate_fall_last && !gate_fall)
        done_fall <= ~done_fall;
    end

endmodule
