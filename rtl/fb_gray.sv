// Feedback Gray counter
module fb_gray #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // register the Gray code itself so only one bit moves per edge
    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

endmodule
