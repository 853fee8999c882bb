// Feedback count windows
module fb_window #(
    parameter int WIDTH  = 10,
    parameter int WINDOW = 64,
    parameter int GUARD  = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] position,
    output logic [WIDTH-1:0] count,
    output logic             valid
);

    logic [WIDTH-1:0] stage1, stage2;
    logic [WIDTH-1:0] start;
    logic [6:0]       timer;
    logic             counting;

    // sample the Gray code through two flops
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            stage1 <= '0;
            stage2 <= '0;
        end else begin
            stage1 <= gray;
            stage2 <= stage1;
        end

    // convert to binary
    function automatic logic [WIDTH-1:0] binary(input logic [WIDTH-1:0] code);
        binary[WIDTH-1] = code[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ code[i];
    endfunction

    assign position = binary(stage2);

    // count back-to-back windows, after a guard when restarted
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start    <= '0;
            count    <= '0;
            timer    <= 7'(GUARD);
            counting <= 1'b0;
            valid    <= 1'b0;
        end else if (restart) begin
            timer    <= 7'(GUARD);
            counting <= 1'b0;
            valid    <= 1'b0;
        end else if (timer != 0) begin
            timer <= timer - 7'd1;
            valid <= 1'b0;
        end else begin
            if (counting) begin
                count <= position - start;
                valid <= 1'b1;
            end
            start    <= position;
            timer    <= 7'(WINDOW - 1);
            counting <= 1'b1;
        end

endmodule
