// Logic testbench harness
`timescale 1ps/1fs

module tb;

    // set from the bench
    logic         rst_n;
    logic [31:0]  period_fs   = 32'd3200000;
    logic [127:0] plan_times  = '0;
    logic [7:0]   plan_meta   = '0;
    logic [3:0]   comparators = '0;
    logic [3:0]   reg_addr    = '0;
    logic [7:0]   reg_wdata   = '0;
    logic         reg_write   = 1'b0;

    logic         ref_clk = 1'b0;
    logic         fb      = 1'b0;
    logic         tick    = 1'b0;

    logic         ctrl_clk;
    logic [7:0]   reg_rdata;
    logic [3:0]   band;
    logic         en_bias, en_vco, en_div, run, en_cp, en_out, pfd_rst, preset, lvl0, lvl1;
    logic         lock, cal_fail, at_end;

    realtime      rise;
    logic [31:0]  cycle_fs;
    logic [31:0]  pfd_edge_fs = '0;
    logic [31:0]  run_edge_fs = '0;
    logic         pfd_rst_first;
    logic [121:0] observe;

    tauwake_ctrl dut (
        .ref_clk, .fb, .rst_n,
        .vt_lo(comparators[0]), .vt_hi(comparators[1]), .zone_lo(comparators[2]), .zone_hi(comparators[3]),
        .ctrl_clk, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .band, .en_bias, .en_vco, .en_div, .run, .en_cp, .en_out, .pfd_rst, .preset, .lvl0, .lvl1,
        .lock, .cal_fail, .at_end
    );

    // assert reset from time zero, as a transition the flops see
    initial rst_n = 1'b0;

    // generate the reference, 50% duty
    initial forever begin
        cycle_fs = period_fs;
        ref_clk = 1'b1;
        #((cycle_fs / 2) / 1000.0);
        ref_clk = 1'b0;
        #((cycle_fs - cycle_fs / 2) / 1000.0);
    end

    // time the detector reset and the divider release from the last reference edge
    always @(posedge ref_clk)
        rise = $realtime;

    always @(pfd_rst)
        pfd_edge_fs = ($realtime - rise) * 1000.0;

    always @(posedge run)
        run_edge_fs = ($realtime - rise) * 1000.0;

    // play the planned feedback edges, sample the first half, and wake the bench at 7/8
    always @(posedge ref_clk) begin : cycle
        logic [127:0] times;
        logic [7:0]   meta;
        realtime      now;
        times = plan_times;
        meta  = plan_meta;
        fork
            begin
                now = 0.0;
                for (int i = 0; i < 4; i++)
                    if (i < meta[2:0]) begin
                        #((times[32*i +: 32] / 1000.0) - now);
                        now = times[32*i +: 32] / 1000.0;
                        fb = meta[4 + i];
                    end
            end
            begin
                #(cycle_fs / 4000.0);
                pfd_rst_first = pfd_rst;
                #((cycle_fs * 5.0 / 8.0) / 1000.0);
                tick = 1'b1;
                #0.001;
                tick = 1'b0;
            end
        join
    end

    assign observe = {run_edge_fs, pfd_edge_fs, cycle_fs, reg_rdata, band,
                      en_bias, en_vco, en_div, run, en_cp, en_out, pfd_rst_first, pfd_rst,
                      preset, lvl0, lvl1, lock, cal_fail, at_end};

endmodule
