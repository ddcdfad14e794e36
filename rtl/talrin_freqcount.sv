// Talrin divider and counter

module talrin_freqcount (
    input  logic       clk_vco,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [8:0] count,
    output logic       done
);

  logic clk_div;

  talrin_div2 divider (
      .clk_vco(clk_vco),
      .rst_n  (rst_n),
      .clk_div(clk_div)
  );

  talrin_counter counter (
      .clk_div(clk_div),
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .start  (start),
      .count  (count),
      .done   (done)
  );

endmodule
