// divider_block with the committed models of the row cells, in zero-delay logic
// simulation: a free-running 1 GHz clk, rst_n released after 10 cycles, and the
// rising edges of clk, rzv_div2_1 Q (div2) and div4 counted over the next CYCLES.
`timescale 1ns/1ps
module block_logic_tb;
  localparam CYCLES = 160;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  wire div2_b, div4, sample;
  wire [7:0] count;
  integer clk_edges = 0, div2_edges = 0, div4_edges = 0, counted = 0;
  reg counting = 1'b0;
  reg [7:0] first;

  divider_block dut (.clk(clk), .rst_n(rst_n), .div2_b(div2_b), .div4(div4), .sample(sample), .count(count));

  always #0.5 clk = ~clk;
  always @(posedge clk) if (counting) clk_edges = clk_edges + 1;
  always @(posedge dut.div2) if (counting) div2_edges = div2_edges + 1;
  always @(posedge div4) if (counting) div4_edges = div4_edges + 1;

  initial begin
    #10.25 rst_n = 1'b1;
    #9.99 first = count;
    counting = 1'b1;
    #(CYCLES) counting = 1'b0;
    $display("clk_edges = %0d", clk_edges);
    $display("div2_edges = %0d", div2_edges);
    $display("div4_edges = %0d", div4_edges);
    $display("counted = %0d", (count - first) & 8'hff);
    $finish;
  end
endmodule
