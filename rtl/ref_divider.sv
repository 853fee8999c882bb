// Reference divider
module ref_divider (
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk,
    output logic clk_out
);

    logic [1:0] count;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;

    // The logic's clock leaves through a buffer of its own, the clock tree's root, and the pin
    // takes the register's output beside it. The tree builder fails on a generated clock at a
    // register's output, and skips a clock net that also feeds the pin's buffer.
`ifdef SYNTHESIS
    sg13g2_buf_4 root (.A(count[1]), .X(clk));
`else
    assign clk = count[1];
`endif
    assign clk_out = count[1];

endmodule
