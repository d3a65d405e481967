// The committed rzv_div2_1 model alone on a complementary clock, in zero-delay
// logic simulation: every value change of Q and QB is counted over CYCLES from
// a quarter cycle after the start, past the outputs' first settling.
`timescale 1ns/1ps
module rzv_model_tb;
  localparam CYCLES = 160;
  reg ck = 1'b0;
  wire q, qb;
  integer q_changes = 0, qb_changes = 0, both_high = 0;
  reg counting = 1'b0;

  rzv_div2_1 dut (.CK(ck), .CKB(~ck), .Q(q), .QB(qb));

  always #0.5 ck = ~ck;
  always @(q) if (counting) q_changes = q_changes + 1;
  always @(qb) if (counting) qb_changes = qb_changes + 1;
  always @(q or qb) if (q === 1'b1 && qb === 1'b1) both_high = both_high + 1;

  initial begin
    #0.25 counting = 1'b1;
    #(CYCLES) counting = 1'b0;
    $display("q_changes = %0d", q_changes);
    $display("qb_changes = %0d", qb_changes);
    $display("both_high = %0d", both_high);
    $finish;
  end
endmodule
