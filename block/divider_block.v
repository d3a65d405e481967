module divider_block (
    input  wire       clk,
    input  wire       rst_n,
    output wire       div2_b,
    output wire       div4,
    output wire       sample,
    output reg  [7:0] count
);

    wire clk_p;
    wire clk_n;
    wire div2;

    // divider chain
    (* keep *) ckgen_1 u_ckgen (
        .CK(clk),
        .CKP(clk_p),
        .CKN(clk_n)
    );

    (* keep *) rzv_div2_1 u_rzv (
        .CK(clk_p),
        .CKB(clk_n),
        .Q(div2),
        .QB(div2_b)
    );

    (* keep *) tspc_div2_1 u_tspc_div (
        .CLK(div2),
        .Q(div4)
    );

    (* keep *) tspc_dff_1 u_tspc_dff (
        .CLK(div4),
        .D(count[7]),
        .Q(sample)
    );

    // kit counter on the divided clock
    always @(posedge div4 or negedge rst_n)
        if (!rst_n)
            count <= 8'd0;
        else
            count <= count + 8'd1;

endmodule
