// Register port
module regs #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [3:0]       addr,
    input  logic [7:0]       wdata,
    input  logic             write,
    output logic [7:0]       rdata,

    output logic             enable,
    output logic             standby,
    output logic             recal,
    output logic             override,
    output logic             out_en,
    output logic             monitor_en,
    output logic [3:0]       override_band,

    input  logic             locked,
    input  logic             cal_fail,
    input  logic             at_end,
    input  logic             parked,
    input  logic             searching,
    input  logic [1:0]       zone,
    input  logic [3:0]       band,
    input  logic [3:0]       state,
    input  logic [WIDTH-1:0] count,
    input  logic             step_event,
    input  logic             search_event,
    input  logic             loss_event
);

    localparam logic [3:0] CONTROL = 4'h0, OVERRIDE = 4'h1, STATUS = 4'h2, BAND = 4'h3,
                           COUNT_LOW = 4'h4, COUNT_HIGH = 4'h5, STEPS = 4'h6,
                           SEARCHES = 4'h7, LOSSES = 4'h8, STATE = 4'h9;

    logic [7:0] steps;
    logic [7:0] searches;
    logic [7:0] losses;
    logic [7:0] status;

    // control and override, recal clears itself
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            standby       <= 1'b0;
            recal         <= 1'b0;
            override      <= 1'b0;
            out_en        <= 1'b1;
            monitor_en    <= 1'b1;
            override_band <= 4'b1000;
        end else begin
            recal <= 1'b0;
            if (write && addr == CONTROL) begin
                enable     <= wdata[0];
                standby    <= wdata[1];
                recal      <= wdata[2];
                override   <= wdata[3];
                out_en     <= wdata[4];
                monitor_en <= wdata[5];
            end
            if (write && addr == OVERRIDE)
                override_band <= wdata[3:0];
        end

    // event counters saturate
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            steps    <= '0;
            searches <= '0;
            losses   <= '0;
        end else begin
            if (step_event && steps != 8'hff)
                steps <= steps + 8'd1;
            if (search_event && searches != 8'hff)
                searches <= searches + 8'd1;
            if (loss_event && losses != 8'hff)
                losses <= losses + 8'd1;
        end

    assign status = {1'b0, zone, searching, parked, at_end, cal_fail, locked};

    // registered read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                CONTROL:    rdata <= {2'b00, monitor_en, out_en, override, 1'b0, standby, enable};
                OVERRIDE:   rdata <= {4'h0, override_band};
                STATUS:     rdata <= status;
                BAND:       rdata <= {4'h0, band};
                COUNT_LOW:  rdata <= count[7:0];
                COUNT_HIGH: rdata <= 8'(count[WIDTH-1:8]);
                STEPS:      rdata <= steps;
                SEARCHES:   rdata <= searches;
                LOSSES:     rdata <= losses;
                STATE:      rdata <= {4'h0, state};
                default:    rdata <= 8'h00;
            endcase

endmodule
