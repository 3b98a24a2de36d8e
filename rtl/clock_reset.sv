// Logic clock at half the reference and the reset release for each clock domain.
module clock_reset (
  input  logic ref_clk,
  input  logic div8,
  input  logic rst_n,
  output logic clk_logic,
  output logic rst_logic_n,
  output logic rst_div8_n
);

  logic rst_ref_n;

  synchroniser ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

  // REFERENCE DIVIDED BY TWO
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) clk_logic <= 1'b0;
    else            clk_logic <= ~clk_logic;

  synchroniser logic_reset (.clk(clk_logic), .rst_n(rst_n), .d(1'b1), .q(rst_logic_n));
  synchroniser div8_reset  (.clk(div8),      .rst_n(rst_n), .d(1'b1), .q(rst_div8_n));

endmodule
