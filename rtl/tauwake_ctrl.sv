// tauwake control logic
module tauwake_ctrl #(
    // Hold the oscillator and the band search until every bias current, the tuning reference
    // included, is within 2% of its final value. That takes 0.78 us after en_bias at ss_hot, and
    // 96 cycles are 1.19 us at 322.265625 MHz, half as long again.
    parameter int BIAS_CYCLES = 96
) (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       vt_lo,
    input  logic       vt_hi,
    input  logic       zone_lo,
    input  logic       zone_hi,

    output logic       ctrl_clk,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,

    output logic [3:0] band,
    output logic       en_bias,
    output logic       en_vco,
    output logic       en_div,
    output logic       run,
    output logic       en_cp,
    output logic       en_out,
    output logic       pfd_rst,
    output logic       preset,
    output logic       lvl0,
    output logic       lvl1,

    output logic       lock,
    output logic       cal_fail,
    output logic       at_end
);

    localparam int WIDTH = 10;

    logic             clk;
    logic             rst_sync;
    logic             rst_main_n;
    logic             vt_lo_s, vt_hi_s, zone_lo_s, zone_hi_s;
    logic [WIDTH-1:0] gray;
    logic [WIDTH-1:0] position;
    logic [WIDTH-1:0] count;
    logic             valid;
    logic             window_restart;
    logic             search_restart;
    logic             search_start;
    logic             search_done;
    logic [3:0]       search_band;
    logic             lock_enable;
    logic             lost;
    logic             monitor_enable;
    logic             monitor_arm;
    logic             step_up, step_down;
    logic             capture;
    logic [1:0]       zone;
    logic             wake_lvl0, wake_lvl1;
    logic             run_req;
    logic             pfd_rst_req;
    logic             pfd_hold;
    logic             parked, searching;
    logic [3:0]       state;
    logic             step_event, search_event;
    logic             enable, standby_req, recal, override, out_en, monitor_en;
    logic [3:0]       override_band;

    // divide the reference by four
    ref_divider divider (.ref_clk, .rst_n, .clk, .clk_out(ctrl_clk));

    // assert reset at once, release it on the main clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_sync   <= 1'b0;
            rst_main_n <= 1'b0;
        end else begin
            rst_sync   <= 1'b1;
            rst_main_n <= rst_sync;
        end

    // synchronise the comparators
    sync2 sync_vt_lo   (.clk, .rst_n(rst_main_n), .d(vt_lo),   .q(vt_lo_s));
    sync2 sync_vt_hi   (.clk, .rst_n(rst_main_n), .d(vt_hi),   .q(vt_hi_s));
    sync2 sync_zone_lo (.clk, .rst_n(rst_main_n), .d(zone_lo), .q(zone_lo_s));
    sync2 sync_zone_hi (.clk, .rst_n(rst_main_n), .d(zone_hi), .q(zone_hi_s));

    // count feedback edges in their own domain
    fb_gray #(.WIDTH(WIDTH)) feedback (.fb, .rst_n, .gray);

    fb_window #(.WIDTH(WIDTH)) windows (
        .clk, .rst_n(rst_main_n), .restart(window_restart || search_restart), .gray,
        .position, .count, .valid
    );

    band_search #(.WIDTH(WIDTH)) search (
        .clk, .rst_n(rst_main_n), .start(search_start), .valid, .count,
        .band(search_band), .restart(search_restart), .busy(), .done(search_done)
    );

    lock_detect #(.WIDTH(WIDTH)) detect (
        .clk, .rst_n(rst_main_n), .enable(lock_enable), .valid, .count,
        .in_window(!vt_hi_s && !vt_lo_s), .locked(lock), .lost
    );

    window_monitor monitor (
        .clk, .rst_n(rst_main_n), .enable(monitor_enable), .arm(monitor_arm), .vt_hi(vt_hi_s), .vt_lo(vt_lo_s),
        .locked(lock), .band, .step_up, .step_down, .at_end
    );

    standby zones (
        .clk, .rst_n(rst_main_n), .capture, .zone_lo(zone_lo_s), .zone_hi(zone_hi_s),
        .zone, .lvl0(wake_lvl0), .lvl1(wake_lvl1)
    );

    sequencer #(.BIAS_CYCLES(BIAS_CYCLES)) control (
        .clk, .rst_n(rst_main_n),
        .enable, .standby_req, .recal, .override, .override_band, .out_en, .monitor_en,
        .vt_hi(vt_hi_s), .vt_lo(vt_lo_s), .position, .count, .search_band, .search_done,
        .locked(lock), .step_up, .step_down, .wake_lvl0, .wake_lvl1,
        .band, .en_bias, .en_vco, .en_div, .run_req, .en_cp, .en_out, .pfd_rst_req, .preset,
        .lvl0, .lvl1, .cal_fail,
        .search_start, .window_restart, .lock_enable, .monitor_enable, .monitor_arm, .capture, .parked,
        .searching, .state, .step_event, .search_event
    );

    regs registers (
        .clk, .rst_n(rst_main_n), .addr(reg_addr), .wdata(reg_wdata), .write(reg_write),
        .rdata(reg_rdata),
        .enable, .standby(standby_req), .recal, .override, .out_en, .monitor_en, .override_band,
        .locked(lock), .cal_fail, .at_end, .parked, .searching, .zone, .band, .state, .count,
        .step_event, .search_event, .loss_event(lost)
    );

    // take the requests on a reference edge, which releases the dividers
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            run      <= 1'b0;
            pfd_hold <= 1'b1;
        end else begin
            run      <= run_req;
            pfd_hold <= pfd_rst_req;
        end

    // move the detector reset midway between reference edges
    // The request passes a rising-edge flop first. The divided clock reaches its registers
    // about as late as the falling edge at the slow corner, so the falling-edge flop can't take
    // it directly.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            pfd_rst <= 1'b1;
        else
            pfd_rst <= pfd_hold;

endmodule
