// Counting window with the done handshake from both edge counters and the slip record.
module window
  import howvane_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [7:0]                 length,        // logic cycles
  input  logic                       slip_event,
  input  logic [EDGE_COUNT_BITS-1:0] count_rise,
  input  logic [EDGE_COUNT_BITS-1:0] count_fall,
  input  logic                       done_rise,     // synchronised
  input  logic                       done_fall,
  output logic                       gate,
  output logic                       valid,         // one cycle, with count and slip
  output logic [COUNT_BITS-1:0]      count,
  output logic                       slip
);

  typedef enum logic [1:0] {IDLE, OPEN, CLOSING} window_state_t;

  window_state_t state;
  logic [7:0] cycles;
  logic [2:0] wait_cycles;
  logic       rise_seen, fall_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      gate        <= 1'b0;
      valid       <= 1'b0;
      count       <= '0;
      slip        <= 1'b0;
      cycles      <= '0;
      wait_cycles <= '0;
      rise_seen   <= 1'b0;
      fall_seen   <= 1'b0;
    end else begin
      valid <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            gate      <= 1'b1;
            slip      <= slip_event;
            cycles    <= (length == 8'd0) ? 8'd0 : length - 1'b1;
            rise_seen <= done_rise;
            fall_seen <= done_fall;
            state     <= OPEN;
          end

        OPEN: begin
          if (slip_event) slip <= 1'b1;
          if (cycles == 8'd0) begin
            gate        <= 1'b0;
            wait_cycles <= '0;
            state       <= CLOSING;
          end else
            cycles <= cycles - 1'b1;
        end

        // A window whose done toggles do not both return in time counts zero, so a stopped
        // divider can never leave the last count standing.
        CLOSING: begin
          if (slip_event) slip <= 1'b1;
          if (done_rise != rise_seen && done_fall != fall_seen) begin
            count <= COUNT_BITS'(count_rise) + COUNT_BITS'(count_fall);
            valid <= 1'b1;
            state <= IDLE;
          end else if (wait_cycles == 3'(DONE_WAIT - 1)) begin
            count <= '0;
            valid <= 1'b1;
            state <= IDLE;
          end else
            wait_cycles <= wait_cycles + 1'b1;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
