// Start-up and lock sequencer
module sequencer #(
    parameter int WIDTH          = 10,
    parameter int TARGET         = 256,
    parameter int BIAS_CYCLES    = 96,
    parameter int VCO_CYCLES     = 16,
    parameter int PRESET_CYCLES  = 20,
    parameter int RELEASE_CYCLES = 16,
    parameter int SETTLE_CYCLES  = 64,
    parameter int LOCK_CYCLES    = 640
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             enable,
    input  logic             standby_req,
    input  logic             recal,
    input  logic             override,
    input  logic [3:0]       override_band,
    input  logic             out_en,
    input  logic             monitor_en,

    input  logic             vt_hi,
    input  logic             vt_lo,
    input  logic [WIDTH-1:0] position,
    input  logic [WIDTH-1:0] count,
    input  logic [3:0]       search_band,
    input  logic             search_done,
    input  logic             locked,
    input  logic             step_up,
    input  logic             step_down,
    input  logic             wake_lvl0,
    input  logic             wake_lvl1,

    output logic [3:0]       band,
    output logic             en_bias,
    output logic             en_vco,
    output logic             en_div,
    output logic             run_req,
    output logic             en_cp,
    output logic             en_out,
    output logic             pfd_rst_req,
    output logic             preset,
    output logic             lvl0,
    output logic             lvl1,
    output logic             cal_fail,

    output logic             search_start,
    output logic             window_restart,
    output logic             lock_enable,
    output logic             monitor_enable,
    output logic             monitor_arm,
    output logic             capture,
    output logic             parked,
    output logic             searching,
    output logic [3:0]       state,
    output logic             step_event,
    output logic             search_event
);

    localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, START = 4'd2, SEARCH = 4'd3, PRESET = 4'd4,
                           RELEASE = 4'd5, SETTLE = 4'd6, CHECK = 4'd7, LOCK_WAIT = 4'd8,
                           LOCKED = 4'd9, OPEN = 4'd10, PARK = 4'd11, FAIL = 4'd12;

    function automatic int longest(input int first, input int second);
        return first > second ? first : second;
    endfunction

    // size the timer for the longest wait
    localparam int LONGEST     = longest(longest(longest(BIAS_CYCLES, VCO_CYCLES),
                                                 longest(PRESET_CYCLES, RELEASE_CYCLES)),
                                         longest(SETTLE_CYCLES, LOCK_CYCLES));
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    logic [TIMER_WIDTH-1:0] timer;
    logic [WIDTH-1:0]       mark;
    logic                   after_search;
    logic                   stepped;
    logic                   wake;
    logic                   lock_clear;
    logic                   closed;
    logic                   slow;
    logic [8:0]             controls;

    // the loop runs closed from the detector's release on
    assign closed = state == SETTLE || state == CHECK || state == LOCK_WAIT || state == LOCKED ||
                    state == OPEN;
    assign slow   = count < WIDTH'(TARGET);

    assign lock_enable    = (state == LOCK_WAIT || state == LOCKED) && !lock_clear;
    assign monitor_enable = (state == LOCK_WAIT || state == LOCKED) && monitor_en && !override;
    assign parked         = state == PARK;
    assign searching      = state == START || state == SEARCH;

    // decode the analog controls: bias, pump, oscillator, divider, run, preset, detector reset, output
    always_comb
        case (state)
            OFF:                  controls = 9'b0_0_0_0_0_0_1_0_0;
            BIAS, PARK:           controls = 9'b1_1_0_0_0_0_1_0_0;
            START, SEARCH, FAIL:  controls = 9'b1_1_1_1_1_1_1_0_0;
            PRESET:               controls = 9'b1_1_1_1_0_1_1_0_1;
            RELEASE:              controls = 9'b1_1_1_1_1_1_1_0_1;
            OPEN:                 controls = 9'b1_1_1_1_1_0_1_1_0;
            default:              controls = 9'b1_1_1_1_1_0_0_1_0;
        endcase

    // register the controls
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_bias     <= 1'b0;
            en_cp       <= 1'b0;
            en_vco      <= 1'b0;
            en_div      <= 1'b0;
            run_req     <= 1'b0;
            preset      <= 1'b0;
            pfd_rst_req <= 1'b1;
            en_out      <= 1'b0;
            lvl0        <= 1'b1;
            lvl1        <= 1'b0;
        end else begin
            {en_bias, en_cp, en_vco, en_div, run_req, preset, pfd_rst_req} <= controls[8:2];
            en_out <= controls[1] && out_en;
            lvl0   <= controls[0] && wake ? wake_lvl0 : 1'b1;
            lvl1   <= controls[0] && wake ? wake_lvl1 : 1'b0;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= OFF;
            timer          <= '0;
            mark           <= '0;
            band           <= 4'b1000;
            after_search   <= 1'b0;
            stepped        <= 1'b0;
            wake           <= 1'b0;
            cal_fail       <= 1'b0;
            lock_clear     <= 1'b0;
            search_start   <= 1'b0;
            window_restart <= 1'b0;
            monitor_arm    <= 1'b0;
            capture        <= 1'b0;
            step_event     <= 1'b0;
            search_event   <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            window_restart <= 1'b0;
            monitor_arm    <= 1'b0;
            capture        <= 1'b0;
            step_event     <= 1'b0;
            search_event   <= 1'b0;
            lock_clear     <= 1'b0;
            if (timer != 0)
                timer <= timer - 1'b1;

            if (!enable) begin
                state    <= OFF;
                cal_fail <= 1'b0;
            end else if (recal && state != OFF && state != BIAS && state != OPEN && state != PARK) begin
                state    <= START;
                timer    <= TIMER_WIDTH'(VCO_CYCLES);
                cal_fail <= 1'b0;
                wake     <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        state <= BIAS;
                        timer <= TIMER_WIDTH'(BIAS_CYCLES);
                    end

                    BIAS:
                        if (timer == 0) begin
                            state <= START;
                            timer <= TIMER_WIDTH'(VCO_CYCLES);
                        end

                    // start the oscillator with vtune held at 0.6 V, then search or take the override
                    START:
                        if (timer == 0) begin
                            wake <= 1'b0;
                            if (override) begin
                                band         <= override_band;
                                after_search <= 1'b0;
                                state        <= PRESET;
                                timer        <= TIMER_WIDTH'(PRESET_CYCLES);
                            end else begin
                                search_start <= 1'b1;
                                search_event <= 1'b1;
                                state        <= SEARCH;
                            end
                        end

                    SEARCH: begin
                        band <= search_band;
                        if (search_done) begin
                            after_search <= 1'b1;
                            stepped      <= 1'b0;
                            state        <= PRESET;
                            timer        <= TIMER_WIDTH'(PRESET_CYCLES);
                        end
                    end

                    // hold the preset with the dividers in reset, then release them
                    PRESET:
                        if (timer == 0) begin
                            state <= RELEASE;
                            timer <= TIMER_WIDTH'(RELEASE_CYCLES);
                            mark  <= position;
                        end

                    // close the loop once fb runs
                    // A lock point that drifted past a window edge while parked can't lock, so a
                    // wake arms the window monitor at once instead of at the first lock.
                    RELEASE:
                        if (position - mark >= WIDTH'(2)) begin
                            window_restart <= 1'b1;
                            monitor_arm    <= wake;
                            wake           <= 1'b0;
                            state          <= after_search ? SETTLE : LOCK_WAIT;
                            timer          <= after_search ? TIMER_WIDTH'(SETTLE_CYCLES) :
                                                             TIMER_WIDTH'(LOCK_CYCLES);
                        end else if (timer == 0) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end

                    SETTLE:
                        if (timer == 0)
                            state <= CHECK;

                    // one step toward the window after the search, then give up
                    CHECK:
                        if ((vt_hi && band == 4'd15) || (vt_lo && band == 4'd0) ||
                            ((vt_hi || vt_lo) && stepped)) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else if (vt_hi || vt_lo) begin
                            band       <= vt_hi ? band + 4'd1 : band - 4'd1;
                            stepped    <= 1'b1;
                            step_event <= 1'b1;
                            state      <= SETTLE;
                            timer      <= TIMER_WIDTH'(SETTLE_CYCLES);
                        end else begin
                            window_restart <= 1'b1;
                            state          <= LOCK_WAIT;
                            timer          <= TIMER_WIDTH'(LOCK_CYCLES);
                        end

                    LOCK_WAIT:
                        if (standby_req) begin
                            capture <= 1'b1;
                            state   <= OPEN;
                        end else if (locked) begin
                            state <= LOCKED;
                        end else if (monitor_enable && (step_up || step_down)) begin
                            band           <= step_up ? band + 4'd1 : band - 4'd1;
                            step_event     <= 1'b1;
                            lock_clear     <= 1'b1;
                            window_restart <= 1'b1;
                            after_search   <= 1'b0;
                            timer          <= TIMER_WIDTH'(LOCK_CYCLES);
                        end else if (timer == 0) begin
                            if (override) begin
                                timer <= TIMER_WIDTH'(LOCK_CYCLES);
                            end else if (!after_search) begin
                                state <= START;
                                timer <= TIMER_WIDTH'(VCO_CYCLES);
                            end else if (stepped || (slow && band == 4'd15) || (!slow && band == 4'd0)) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end else begin
                                band       <= slow ? band + 4'd1 : band - 4'd1;
                                stepped    <= 1'b1;
                                step_event <= 1'b1;
                                state      <= SETTLE;
                                timer      <= TIMER_WIDTH'(SETTLE_CYCLES);
                            end
                        end

                    LOCKED:
                        if (standby_req) begin
                            capture <= 1'b1;
                            state   <= OPEN;
                        end else if (monitor_enable && (step_up || step_down)) begin
                            band           <= step_up ? band + 4'd1 : band - 4'd1;
                            step_event     <= 1'b1;
                            lock_clear     <= 1'b1;
                            window_restart <= 1'b1;
                            after_search   <= 1'b0;
                            state          <= LOCK_WAIT;
                            timer          <= TIMER_WIDTH'(LOCK_CYCLES);
                        end else if (!locked) begin
                            after_search <= 1'b0;
                            state        <= LOCK_WAIT;
                            timer        <= TIMER_WIDTH'(LOCK_CYCLES);
                        end

                    // open the pump first, then park the oscillator and dividers
                    OPEN:
                        state <= PARK;

                    PARK:
                        if (!standby_req) begin
                            wake         <= 1'b1;
                            after_search <= 1'b0;
                            state        <= PRESET;
                            timer        <= TIMER_WIDTH'(PRESET_CYCLES);
                        end

                    FAIL: ;

                    default:
                        state <= OFF;
                endcase
            end
        end

endmodule
