// Talrin divide-by-two

module talrin_div2 (
    input  logic clk_vco,
    input  logic rst_n,
    output logic clk_div
);

  // toggle on every VCO edge
  always_ff @(posedge clk_vco or negedge rst_n) begin
    if (!rst_n) clk_div <= 1'b0;
    else        clk_div <= ~clk_div;
  end

endmodule
