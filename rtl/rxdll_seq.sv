// ------------------------------------------------------------------
// rxdll_seq.sv  Start-up, calibration, lock and standby sequencer
// ------------------------------------------------------------------
module rxdll_seq #(
    parameter int PRESET_CYCLES      = 20,
    parameter int STEP_PRESET_CYCLES = 8,
    parameter int DWELL_CYCLES       = 16,
    parameter int GATE_CYCLES        = 2,
    parameter int ARM_CYCLES         = 2,
    parameter int SETTLE_CYCLES      = 40,
    parameter int EQ_PRESET_CYCLES   = 4,
    parameter int DRAIN_CYCLES       = 4,
    parameter int ACQUIRE_TIMEOUT    = 255,
    parameter int MAX_RETRIES        = 3
) (
    input  logic       clk,
    input  logic       rst_n,

    // control fields, already in this clock domain
    input  logic       run,
    input  logic       standby_request,
    input  logic       eq_allow,
    input  logic       band_hold,
    input  logic [2:0] band_value,
    input  logic       restart,

    // synchronised monitor flag and detector events
    input  logic       early,
    input  logic       qualified,
    input  logic       lost,
    input  logic       window_below,
    input  logic       window_above,
    input  logic       harmonic,

    // band register
    input  logic       at_slowest,
    input  logic       at_fastest,
    output logic       band_load,
    output logic [2:0] band_load_value,
    output logic       band_step_up,
    output logic       band_step_down,

    // detector enables
    output logic       acquire,
    output logic       watch,
    output logic       harm_watch,

    // analog controls, registered
    output logic       en,
    output logic       en_line,
    output logic       en_loop,
    output logic       preset,
    output logic       eq_en,
    output logic       eq_preset,

    // status
    output logic       locked,
    output logic       cal_fail,
    output logic [3:0] state_code,
    output logic [3:0] loss_count,
    output logic [1:0] retry_count
);

    // ---------------- states ----------------
    typedef enum logic [3:0] {
        S_OFF      = 4'd0,
        S_PRESET   = 4'd1,
        S_SEARCH   = 4'd2,
        S_RELEASE  = 4'd3,
        S_ACQUIRE  = 4'd4,
        S_SETTLE   = 4'd5,
        S_LOCKED   = 4'd6,
        S_DRAIN    = 4'd7,
        S_STANDBY  = 4'd8,
        S_FAIL     = 4'd9
    } state_t;

    localparam logic [1:0] DIR_NONE = 2'd0;
    localparam logic [1:0] DIR_UP   = 2'd1;
    localparam logic [1:0] DIR_DOWN = 2'd2;

    state_t     state, state_next;
    logic [7:0] count, count_next;
    logic       search_pending, search_pending_next;
    logic       vctrl_preset, vctrl_preset_next;
    logic       trims_fresh, trims_fresh_next;
    logic       eq_settled, eq_settled_next;
    logic       drain_to_off, drain_to_off_next;
    logic [1:0] last_step, last_step_next;
    logic [1:0] retries, retries_next;
    logic [3:0] losses, losses_next;

    logic en_d, en_line_d, en_loop_d, preset_d, eq_en_d, eq_preset_d;
    logic eq_en_early;

    assign state_code  = state;
    assign loss_count  = losses;
    assign retry_count = retries;

    assign acquire    = state == S_ACQUIRE;
    assign watch      = state == S_SETTLE || state == S_LOCKED;
    assign harm_watch = state == S_ACQUIRE || state == S_SETTLE || state == S_LOCKED;

    // ---------------- next state ----------------
    always_comb begin
        state_next          = state;
        count_next          = count + 8'd1;
        search_pending_next = search_pending;
        vctrl_preset_next   = vctrl_preset;
        trims_fresh_next    = trims_fresh;
        eq_settled_next     = eq_settled;
        drain_to_off_next   = drain_to_off;
        last_step_next      = last_step;
        retries_next        = retries;
        losses_next         = losses;
        band_load           = 1'b0;
        band_load_value     = band_hold ? band_value : 3'd0;
        band_step_up        = 1'b0;
        band_step_down      = 1'b0;

        // a full calibration from the first band, on run or on restart
        if (run && (restart || state == S_OFF)) begin
            state_next          = S_PRESET;
            count_next          = '0;
            search_pending_next = 1'b1;
            trims_fresh_next    = 1'b1;
            eq_settled_next     = 1'b0;
            last_step_next      = DIR_NONE;
            retries_next        = '0;
            losses_next         = '0;
            band_load           = 1'b1;
        end else begin
            case (state)
                S_OFF: count_next = '0;

                S_PRESET: begin
                    if (!run) begin
                        state_next = S_OFF;
                    end else if (search_pending && count == 8'(PRESET_CYCLES - 1)) begin
                        count_next = '0;
                        if (band_hold) begin
                            state_next        = S_RELEASE;
                            vctrl_preset_next = 1'b1;
                        end else begin
                            state_next = S_SEARCH;
                        end
                    end else if (!search_pending && count == 8'(STEP_PRESET_CYCLES - 1)) begin
                        state_next        = S_RELEASE;
                        count_next        = '0;
                        vctrl_preset_next = 1'b1;
                    end
                end

                // the first band that reads late ends the search, else the slowest
                S_SEARCH: begin
                    if (!run) begin
                        state_next = S_OFF;
                    end else if (count == 8'(DWELL_CYCLES - 1)) begin
                        count_next = '0;
                        if (!early || at_slowest) begin
                            state_next          = S_RELEASE;
                            search_pending_next = 1'b0;
                            vctrl_preset_next   = 1'b1;
                        end else begin
                            band_step_up = 1'b1;
                        end
                    end
                end

                // line gated, then pump armed, then line and detector ungated
                S_RELEASE: begin
                    if (!run) begin
                        state_next = S_OFF;
                    end else if (count == 8'(GATE_CYCLES + ARM_CYCLES - 1)) begin
                        state_next = S_ACQUIRE;
                        count_next = '0;
                    end
                end

                S_ACQUIRE: begin
                    if (!run || standby_request) begin
                        state_next        = S_DRAIN;
                        count_next        = '0;
                        drain_to_off_next = !run;
                    end else if (harmonic || count == 8'(ACQUIRE_TIMEOUT)) begin
                        count_next = '0;
                        if (retries == 2'(MAX_RETRIES)) begin
                            state_next = S_FAIL;
                        end else begin
                            state_next          = S_PRESET;
                            retries_next        = retries + 2'd1;
                            search_pending_next = 1'b1;
                            trims_fresh_next    = 1'b1;
                            eq_settled_next     = 1'b0;
                            last_step_next      = DIR_NONE;
                            band_load           = 1'b1;
                        end
                    end else if (window_below || window_above) begin
                        // below asks for a slower band, above for a faster one
                        count_next = '0;
                        if (band_hold
                            || (window_below && (at_slowest || last_step == DIR_DOWN))
                            || (window_above && (at_fastest || last_step == DIR_UP))) begin
                            state_next = S_FAIL;
                        end else begin
                            state_next          = S_PRESET;
                            search_pending_next = 1'b0;
                            band_step_up        = window_below;
                            band_step_down      = window_above;
                            last_step_next      = window_below ? DIR_UP : DIR_DOWN;
                        end
                    end else if (qualified) begin
                        count_next     = '0;
                        retries_next   = '0;
                        last_step_next = DIR_NONE;
                        if (eq_settled)
                            state_next = S_LOCKED;
                        else
                            state_next = S_SETTLE;
                    end
                end

                S_SETTLE, S_LOCKED: begin
                    if (!run || standby_request) begin
                        state_next        = S_DRAIN;
                        count_next        = '0;
                        drain_to_off_next = !run;
                    end else if (harmonic) begin
                        state_next          = S_PRESET;
                        count_next          = '0;
                        search_pending_next = 1'b1;
                        trims_fresh_next    = 1'b1;
                        eq_settled_next     = 1'b0;
                        band_load           = 1'b1;
                    end else if (lost) begin
                        state_next  = S_ACQUIRE;
                        count_next  = '0;
                        losses_next = losses + {3'd0, losses != 4'hf};
                    end else if (state == S_SETTLE) begin
                        if (count == 8'(EQ_PRESET_CYCLES - 1))
                            trims_fresh_next = 1'b0;
                        if (count == 8'(SETTLE_CYCLES - 1)) begin
                            state_next      = S_LOCKED;
                            eq_settled_next = 1'b1;
                        end
                    end else begin
                        count_next = count;
                    end
                end

                // the equaliser stops before the line so that no window is cut;
                // a run low seen in the drain ends in OFF even if run is back,
                // so that run high calibrates again with the band sent with it
                S_DRAIN: begin
                    drain_to_off_next = drain_to_off || !run;
                    if (count == 8'(DRAIN_CYCLES - 1)) begin
                        if (!drain_to_off_next)
                            state_next = S_STANDBY;
                        else
                            state_next = S_OFF;
                        count_next = '0;
                    end
                end

                S_STANDBY: begin
                    count_next = '0;
                    if (!run) begin
                        state_next = S_OFF;
                    end else if (!standby_request) begin
                        state_next        = S_RELEASE;
                        vctrl_preset_next = 1'b0;
                    end
                end

                S_FAIL: begin
                    count_next = '0;
                    if (!run)
                        state_next = S_OFF;
                end

                default: begin
                    state_next = S_OFF;
                    count_next = '0;
                end
            endcase
        end
    end

    // ---------------- control decode ----------------
    always_comb begin
        en_d        = 1'b1;
        en_line_d   = 1'b1;
        en_loop_d   = 1'b0;
        preset_d    = 1'b1;
        eq_en_d     = 1'b0;
        eq_preset_d = trims_fresh_next;

        case (state_next)
            S_OFF: begin
                en_d        = 1'b0;
                en_line_d   = 1'b0;
                eq_preset_d = 1'b1;
            end
            S_RELEASE: begin
                en_line_d = 1'b0;
                en_loop_d = count_next >= 8'(GATE_CYCLES);
                preset_d  = vctrl_preset_next && count_next < 8'(GATE_CYCLES);
            end
            S_ACQUIRE: begin
                en_loop_d = 1'b1;
                preset_d  = 1'b0;
            end
            S_SETTLE, S_LOCKED: begin
                en_loop_d = 1'b1;
                preset_d  = 1'b0;
                eq_en_d   = eq_allow;
            end
            S_DRAIN: begin
                en_loop_d = 1'b1;
                preset_d  = 1'b0;
            end
            S_STANDBY: begin
                en_line_d = 1'b0;
                preset_d  = 1'b0;
            end
            default: ;
        endcase
    end

    // ---------------- registers ----------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_OFF;
            count          <= '0;
            search_pending <= 1'b1;
            vctrl_preset   <= 1'b1;
            trims_fresh    <= 1'b1;
            eq_settled     <= 1'b0;
            drain_to_off   <= 1'b0;
            last_step      <= DIR_NONE;
            retries        <= '0;
            losses         <= '0;
            en             <= 1'b0;
            en_line        <= 1'b0;
            en_loop        <= 1'b0;
            preset         <= 1'b1;
            eq_en_early    <= 1'b0;
            eq_preset      <= 1'b1;
            locked         <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            state          <= state_next;
            count          <= count_next;
            search_pending <= search_pending_next;
            vctrl_preset   <= vctrl_preset_next;
            trims_fresh    <= trims_fresh_next;
            eq_settled     <= eq_settled_next;
            drain_to_off   <= drain_to_off_next;
            last_step      <= last_step_next;
            retries        <= retries_next;
            losses         <= losses_next;
            en             <= en_d;
            en_line        <= en_line_d;
            en_loop        <= en_loop_d;
            preset         <= preset_d;
            eq_en_early    <= eq_en_d;
            eq_preset      <= eq_preset_d;
            locked         <= state_next == S_LOCKED;
            cal_fail       <= state_next == S_FAIL;
        end
    end

    // eq_en changes on the falling edge because eq_clockgen samples its
    // enable on the rising edge of the same clock.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            eq_en <= 1'b0;
        else
            eq_en <= eq_en_early;
    end

endmodule
