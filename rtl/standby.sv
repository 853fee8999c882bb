// Standby zone record
module standby (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       capture,
    input  logic       zone_lo,
    input  logic       zone_hi,
    output logic [1:0] zone,
    output logic       lvl0,
    output logic       lvl1
);

    localparam logic [1:0] LOW = 2'd0, MIDDLE = 2'd1, HIGH = 2'd2;

    // record the zone as the loop opens
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            zone <= MIDDLE;
        else if (capture)
            zone <= zone_hi ? HIGH : zone_lo ? LOW : MIDDLE;

    // 00 selects 0.4 V, 01 selects 0.6 V, 10 selects 0.8 V
    assign lvl0 = zone == MIDDLE;
    assign lvl1 = zone == HIGH;

endmodule
