// Lock detector
module lock_detect #(
    parameter int WIDTH        = 10,
    parameter int TARGET       = 256,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOSS_WINDOWS = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             valid,
    input  logic [WIDTH-1:0] count,
    input  logic             in_window,
    output logic             locked,
    output logic             lost
);

    logic       good;
    logic       bad;
    logic [2:0] good_run;
    logic [2:0] bad_run;

    // within one count of the target is good, beyond two is bad
    assign good = count >= WIDTH'(TARGET - 1) && count <= WIDTH'(TARGET + 1);
    assign bad  = count <  WIDTH'(TARGET - 2) || count >  WIDTH'(TARGET + 2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked   <= 1'b0;
            lost     <= 1'b0;
            good_run <= '0;
            bad_run  <= '0;
        end else if (!enable) begin
            locked   <= 1'b0;
            lost     <= 1'b0;
            good_run <= '0;
            bad_run  <= '0;
        end else begin
            lost <= 1'b0;
            // A count near the target with vtune pinned outside the window is a near miss
            // at the rail, not a lock, so lock waits for vtune to come inside.
            if (valid && !locked) begin
                good_run <= !good ? 3'd0 : good_run == 3'(LOCK_WINDOWS - 1) ? good_run : good_run + 3'd1;
                if (good && good_run == 3'(LOCK_WINDOWS - 1) && in_window) begin
                    locked  <= 1'b1;
                    bad_run <= '0;
                end
            end else if (valid) begin
                // a window off by exactly two neither counts toward loss nor clears it
                if (good)
                    bad_run <= '0;
                else if (bad)
                    bad_run <= bad_run + 3'd1;
                if (bad && bad_run == 3'(LOSS_WINDOWS - 1)) begin
                    locked   <= 1'b0;
                    lost     <= 1'b1;
                    good_run <= '0;
                end
            end
        end

endmodule
