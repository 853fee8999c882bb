// Reference divider
module ref_divider (
    input  logic ref_clk,
    input  logic rst_n,
    output logic clk
);

    logic [1:0] count;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;

    assign clk = count[1];

endmodule
