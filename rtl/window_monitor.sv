// Tuning window monitor
module window_monitor #(
    parameter int HOLD      = 8,
    parameter int WAKE_HOLD = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       arm,
    input  logic       vt_hi,
    input  logic       vt_lo,
    input  logic       locked,
    input  logic [3:0] band,
    output logic       step_up,
    output logic       step_down,
    output logic       at_end
);

    logic [3:0] high_run;
    logic [3:0] low_run;
    logic       high_held;
    logic       low_held;
    logic       waiting;
    logic       woken;
    logic       locked_before;
    logic [3:0] last;

    // After a wake C0 comes from the zone's preset level, and a flag that holds there is a lock
    // point past the window, so a shorter hold takes the step while the relock is still young.
    assign last      = woken ? 4'(WAKE_HOLD - 1) : 4'(HOLD - 1);
    assign high_held = vt_hi && high_run >= last;
    assign low_held  = vt_lo && low_run >= last;

    // A loop that has just closed carries its first error and its pull-in on the filter, so the
    // monitor arms only on the first lock after it is enabled, or when the sequencer arms it at a
    // wake's release, where a lock point past the window would never let lock come. It stays
    // armed through a loss of lock that follows, because a drift out of the window can drop lock
    // before the flags hold.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            high_run      <= '0;
            low_run       <= '0;
            waiting       <= 1'b1;
            woken         <= 1'b0;
            locked_before <= 1'b0;
            step_up       <= 1'b0;
            step_down     <= 1'b0;
            at_end        <= 1'b0;
        end else if (!enable) begin
            high_run      <= '0;
            low_run       <= '0;
            waiting       <= 1'b1;
            woken         <= 1'b0;
            locked_before <= 1'b0;
            step_up       <= 1'b0;
            step_down     <= 1'b0;
        end else begin
            step_up       <= 1'b0;
            step_down     <= 1'b0;
            locked_before <= locked;

            // count how long each flag has held, up to the longer hold
            high_run <= !vt_hi ? 4'd0 : high_run == 4'(HOLD - 1) ? high_run : high_run + 4'd1;
            low_run  <= !vt_lo ? 4'd0 : low_run == 4'(HOLD - 1) ? low_run : low_run + 4'd1;

            // wait for a fresh lock after each step and each enable, unless a wake arms it
            if (arm || (locked && !locked_before))
                waiting <= 1'b0;
            if (arm)
                woken <= 1'b1;
            else if (locked && !locked_before)
                woken <= 1'b0;

            if (!waiting && high_held && band != 4'd15) begin
                step_up  <= 1'b1;
                waiting  <= 1'b1;
                woken    <= 1'b0;
                high_run <= '0;
            end else if (!waiting && low_held && band != 4'd0) begin
                step_down <= 1'b1;
                waiting   <= 1'b1;
                woken     <= 1'b0;
                low_run   <= '0;
            end

            // flag a step that the end codes refuse
            at_end <= (high_held && band == 4'd15) || (low_held && band == 4'd0);
        end

endmodule
