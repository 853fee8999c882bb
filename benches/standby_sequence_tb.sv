// Standby sequence recorder
`timescale 1ps/1fs

module standby_sequence_tb;

    localparam logic [3:0] CONTROL = 4'h0, OVERRIDE = 4'h1;
    localparam logic [7:0] ENABLE = 8'h01, STANDBY = 8'h02, OVERRIDE_ON = 8'h08, OUT_EN = 8'h10,
                           MONITOR_EN = 8'h20;
    localparam logic [7:0] RUNNING = ENABLE | OVERRIDE_ON | OUT_EN | MONITOR_EN;
    localparam realtime PERIOD = 3200.0;
    localparam int LOCK_LIMIT = 8192;
    localparam int STEP_LIMIT = 512;
    localparam int EDGE_LIMIT = 1024;

    int      band, zone_lo_level, zone_hi_level, hold_cycles, park_cycles, relock_cycles;
    realtime fb_delay;
    string   out_name, edges_name;
    int      out_file, edges_file;
    bit      played = 1'b0;
    realtime edge_times[EDGE_LIMIT];
    int      edge_levels[EDGE_LIMIT];
    int      edge_count = 0;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_write = 1'b0;
    logic       zone_lo, zone_hi;

    logic       ctrl_clk;
    logic [7:0] reg_rdata;
    logic [3:0] band_code;
    logic       en_bias, en_vco, en_div, run, en_cp, en_out, pfd_rst, preset, lvl0, lvl1;
    logic       lock, cal_fail, at_end;

    tauwake_ctrl dut (
        .ref_clk, .fb, .rst_n, .vt_lo(1'b0), .vt_hi(1'b0), .zone_lo, .zone_hi,
        .ctrl_clk, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .band(band_code), .en_bias, .en_vco, .en_div, .run, .en_cp, .en_out, .pfd_rst, .preset,
        .lvl0, .lvl1, .lock, .cal_fail, .at_end
    );

    // assert reset from time zero, as a transition the flops see
    initial rst_n = 1'b0;

    // reference, first rising edge at one period
    initial begin
        #(PERIOD);
        forever begin
            ref_clk = 1'b1;
            #(PERIOD / 2);
            ref_clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // feedback from an ideal divider, its first edge a fixed delay after run
    always @(posedge run)
        if (!played) begin
            #(fb_delay);
            while (run) begin
                fb = 1'b1;
                #(PERIOD / 2);
                fb = 1'b0;
                #(PERIOD / 2);
            end
        end

    // record every control output and the sequencer state
    always @(band_code, en_bias, en_vco, en_div, run, en_cp, en_out, pfd_rst, preset, lvl0, lvl1,
             dut.control.state)
        if (out_file != 0)
            $fdisplay(out_file, "%0d,%0d,%b,%b,%b,%b,%b,%b,%b,%b,%b,%b,%0d", $time, band_code,
                      en_bias, en_vco, en_div, run, en_cp, en_out, pfd_rst, preset, lvl0, lvl1,
                      dut.control.state);

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(posedge ctrl_clk);
        reg_addr  <= address;
        reg_wdata <= data;
        reg_write <= 1'b1;
        @(posedge ctrl_clk);
        reg_write <= 1'b0;
    endtask

    task automatic require_plusarg(input bit found, input string name);
        if (!found)
            $fatal(1, "missing +%s", name);
    endtask

    // play recorded feedback edges from the wake on
    task automatic play_edges();
        realtime start;
        start = $realtime;
        for (int index = 0; index < edge_count; index++) begin
            if (edge_times[index] < start)
                $fatal(1, "feedback edge at %0.3f ps comes before the wake", edge_times[index]);
            #(edge_times[index] - $realtime);
            fb = edge_levels[index] != 0;
        end
    endtask

    initial begin
        int cycles;
        real delay;

        require_plusarg($value$plusargs("band=%d", band), "band");
        require_plusarg($value$plusargs("zone_lo=%d", zone_lo_level), "zone_lo");
        require_plusarg($value$plusargs("zone_hi=%d", zone_hi_level), "zone_hi");
        require_plusarg($value$plusargs("fb_delay=%f", delay), "fb_delay");
        require_plusarg($value$plusargs("hold=%d", hold_cycles), "hold");
        require_plusarg($value$plusargs("park=%d", park_cycles), "park");
        require_plusarg($value$plusargs("relock=%d", relock_cycles), "relock");
        require_plusarg($value$plusargs("out=%s", out_name), "out");
        fb_delay = delay;
        zone_lo  = zone_lo_level[0];
        zone_hi  = zone_hi_level[0];

        // read the feedback edges to play after the wake, if given
        if ($value$plusargs("edges=%s", edges_name)) begin
            real time_ps;
            int  level;
            edges_file = $fopen(edges_name, "r");
            if (edges_file == 0)
                $fatal(1, "can't read %s", edges_name);
            while ($fscanf(edges_file, "%f %d\n", time_ps, level) == 2) begin
                if (edge_count == EDGE_LIMIT)
                    $fatal(1, "more than %0d feedback edges in %s", EDGE_LIMIT, edges_name);
                edge_times[edge_count]  = time_ps;
                edge_levels[edge_count] = level;
                edge_count++;
            end
            $fclose(edges_file);
            if (edge_count == 0)
                $fatal(1, "no feedback edges in %s", edges_name);
        end

        out_file = $fopen(out_name, "w");
        if (out_file == 0)
            $fatal(1, "can't write %s", out_name);
        $fdisplay(out_file, "# tauwake_ctrl standby sequence, band %0d, zone_lo %0d, zone_hi %0d, first feedback edge %0.1f ps after run%s",
                  band, zone_lo_level, zone_hi_level, fb_delay, edge_count ? ", recorded feedback after the wake" : "");
        $fdisplay(out_file, "time_ps,band,en_bias,en_vco,en_div,run,en_cp,en_out,pfd_rst,preset,lvl0,lvl1,state");

        // release reset and start on the given band
        repeat (8) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ctrl_clk);
        write_register(OVERRIDE, 8'(band));
        write_register(CONTROL, RUNNING);

        // wait for lock
        for (cycles = 0; !lock; cycles++) begin
            if (cycles == LOCK_LIMIT)
                $fatal(1, "no lock within %0d reference cycles", LOCK_LIMIT);
            @(posedge ref_clk);
        end
        repeat (hold_cycles) @(posedge ctrl_clk);

        // request standby and wait for the park
        $fdisplay(out_file, "# standby %0d", $time);
        write_register(CONTROL, RUNNING | STANDBY);
        for (cycles = 0; en_vco; cycles++) begin
            if (cycles == STEP_LIMIT)
                $fatal(1, "oscillator not parked within %0d reference cycles", STEP_LIMIT);
            @(posedge ref_clk);
        end
        repeat (park_cycles) @(posedge ctrl_clk);

        // wake and wait for the detector's release
        played = edge_count != 0;
        $fdisplay(out_file, "# wake %0d", $time);
        if (played)
            fork
                play_edges();
            join_none
        write_register(CONTROL, RUNNING);
        for (cycles = 0; pfd_rst; cycles++) begin
            if (cycles == STEP_LIMIT)
                $fatal(1, "detector not released within %0d reference cycles of the wake", STEP_LIMIT);
            @(posedge ref_clk);
        end
        repeat (relock_cycles) @(posedge ref_clk);
        $fdisplay(out_file, "# end %0d", $time);
        $fclose(out_file);
        $finish;
    end

endmodule
