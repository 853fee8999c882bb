// Band search
module band_search #(
    parameter int WIDTH  = 10,
    parameter int TARGET = 256
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             valid,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       band,
    output logic             restart,
    output logic             busy,
    output logic             done
);

    localparam logic [1:0] IDLE = 2'd0, TRIAL = 2'd1, NEIGHBOUR = 2'd2, PICK = 2'd3;

    logic [1:0]       state;
    logic [1:0]       bit_index;
    logic [3:0]       code;
    logic [3:0]       kept;
    logic             fast;
    logic [WIDTH:0]   error;
    logic [WIDTH:0]   magnitude;
    logic [WIDTH:0]   error_low;
    logic [WIDTH:0]   error_high;
    logic             measure_high;

    // count error against the target, and its size
    assign error     = {1'b0, count} - (WIDTH + 1)'(TARGET);
    assign magnitude = error[WIDTH] ? -error : error;

    // a trial that counts more than the target runs fast, so its bit is cleared
    assign fast = count > WIDTH'(TARGET);
    assign kept = fast ? code : band;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            bit_index    <= 2'd3;
            code         <= 4'd0;
            band         <= 4'b1000;
            restart      <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            error_low    <= '0;
            error_high   <= '0;
            measure_high <= 1'b0;
        end else if (start) begin
            // a start restarts a search that is still running
            code      <= 4'd0;
            band      <= 4'b1000;
            bit_index <= 2'd3;
            restart   <= 1'b1;
            busy      <= 1'b1;
            done      <= 1'b0;
            state     <= TRIAL;
        end else begin
            restart <= 1'b0;
            done    <= 1'b0;
            case (state)
                IDLE: ;

                // try each bit from the MSB down
                TRIAL:
                    if (valid) begin
                        code <= kept;
                        if (bit_index != 2'd0) begin
                            band      <= kept | (4'b0001 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            restart   <= 1'b1;
                        end else if (!fast) begin
                            // the last trial is the end code: measure the band above it
                            error_low <= magnitude;
                            if (kept == 4'd15) begin
                                state <= PICK;
                            end else begin
                                band         <= kept + 4'd1;
                                measure_high <= 1'b1;
                                restart      <= 1'b1;
                                state        <= NEIGHBOUR;
                            end
                        end else begin
                            // the last trial is the band above the end code: measure the end code
                            error_high   <= magnitude;
                            band         <= kept;
                            measure_high <= 1'b0;
                            restart      <= 1'b1;
                            state        <= NEIGHBOUR;
                        end
                    end

                NEIGHBOUR:
                    if (valid) begin
                        if (measure_high)
                            error_high <= magnitude;
                        else
                            error_low <= magnitude;
                        state <= PICK;
                    end

                // keep the end code unless the band above counts closer
                PICK: begin
                    if (code != 4'd15 && error_high < error_low)
                        band <= code + 4'd1;
                    else
                        band <= code;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end
            endcase
        end

endmodule
