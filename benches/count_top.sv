// Talrin counter for the count window

`timescale 1ps / 1ps

module count_top (
    input  logic       clk_div,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [8:0] count,
    output logic       done
);

  talrin_counter counter (.*);

endmodule
