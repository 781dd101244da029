// ------------------------------------------------------------------
// rxdll_ctrl.sv  RXDLL control logic, top level
// ------------------------------------------------------------------
module rxdll_ctrl (
    input  logic       clk_div,
    input  logic       rst_n,

    // analog top
    output logic       en,
    output logic       en_line,
    output logic       en_loop,
    output logic       preset,
    output logic [2:0] band,
    output logic       eq_en,
    output logic       eq_preset,
    input  logic       early,
    input  logic       inwin,
    input  logic       harm,
    input  logic       below,
    input  logic       above,

    // register bus
    input  logic       cfg_clk,
    input  logic [2:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic       cfg_we,
    output logic [7:0] cfg_rdata,

    // status
    output logic       locked,
    output logic       cal_fail
);

    localparam logic [7:0] CONTROL_RESET = 8'b0011_0101;

    logic        div_rst_n, cfg_rst_n;
    logic        early_s, inwin_s, harm_s, below_s, above_s;
    logic [7:0]  control_cfg;
    logic        word_load, run_low_held, word_run;
    logic [5:0]  word;              // restart toggle, held band, band_hold, run
    logic [1:0]  levels;            // eq_allow, standby or run low
    logic        restart_seen;
    logic [16:0] status, status_cfg;
    logic        status_update;

    logic       qualified, lost, window_below, window_above, harmonic;
    logic       acquire, watch, harm_watch;
    logic       band_load, band_step_up, band_step_down, at_slowest, at_fastest;
    logic [2:0] band_load_value;
    logic [3:0] state_code, loss_count;
    logic [1:0] retry_count;

    // ---------------- resets ----------------
    rxdll_reset_sync u_div_reset (.clk(clk_div), .rst_n(rst_n), .rst_n_sync(div_rst_n));
    rxdll_reset_sync u_cfg_reset (.clk(cfg_clk), .rst_n(rst_n), .rst_n_sync(cfg_rst_n));

    // ---------------- analog flags ----------------
    rxdll_sync #(.WIDTH(5)) u_flag_sync (
        .clk(clk_div), .rst_n(div_rst_n),
        .d({early, inwin, harm, below, above}),
        .q({early_s, inwin_s, harm_s, below_s, above_s})
    );

    // ---------------- register block ----------------
    rxdll_regs u_regs (
        .cfg_clk(cfg_clk), .rst_n(cfg_rst_n),
        .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we), .cfg_rdata(cfg_rdata),
        .control(control_cfg), .status(status_cfg), .status_update(status_update)
    );

    // run crosses in one handshake word with band_hold, the held band and
    // the restart toggle, so the sequencer never starts on a band or a
    // restart older than run. A run low is held in the word until one
    // word has carried it, so a low shorter than a handshake is not lost.
    always_ff @(posedge cfg_clk or negedge cfg_rst_n) begin
        if (!cfg_rst_n)
            run_low_held <= 1'b0;
        else if (word_load && !word_run)
            run_low_held <= 1'b0;
        else if (!control_cfg[0])
            run_low_held <= 1'b1;
    end

    assign word_run = control_cfg[0] && !run_low_held;

    rxdll_cdc #(.WIDTH(6), .INIT({CONTROL_RESET[7:3], CONTROL_RESET[0]})) u_word_cdc (
        .src_clk(cfg_clk), .src_rst_n(cfg_rst_n), .src_data({control_cfg[7:3], word_run}),
        .src_load(word_load),
        .dst_clk(clk_div), .dst_rst_n(div_rst_n), .dst_data(word), .dst_update()
    );

    // Standby and eq_allow are levels on their own synchronisers, which
    // keeps the wake latency near one cfg_clk cycle plus three clk_div
    // cycles. The standby lane also carries run low, so a stop starts the
    // drain at that latency and a standby is never left ahead of a run low
    // still in the word.
    rxdll_sync #(.WIDTH(2),
                 .INIT({CONTROL_RESET[2], CONTROL_RESET[1] | !CONTROL_RESET[0]})) u_level_sync (
        .clk(clk_div), .rst_n(div_rst_n),
        .d({control_cfg[2], control_cfg[1] | !control_cfg[0]}), .q(levels)
    );

    rxdll_cdc #(.WIDTH(17)) u_status_cdc (
        .src_clk(clk_div), .src_rst_n(div_rst_n), .src_data(status), .src_load(),
        .dst_clk(cfg_clk), .dst_rst_n(cfg_rst_n), .dst_data(status_cfg),
        .dst_update(status_update)
    );

    // restart arrives as a toggle of the word's top bit
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n)
            restart_seen <= CONTROL_RESET[7];
        else
            restart_seen <= word[5];
    end

    assign status = {retry_count, loss_count, state_code, band,
                     state_code >= 4'd1 && state_code <= 4'd5,
                     state_code == 4'd8, cal_fail, locked};

    // ---------------- detectors ----------------
    rxdll_lockdet u_lockdet (
        .clk(clk_div), .rst_n(div_rst_n),
        .acquire(acquire), .watch(watch),
        .inwin(inwin_s), .below(below_s), .above(above_s),
        .qualified(qualified), .lost(lost),
        .window_below(window_below), .window_above(window_above)
    );

    rxdll_harmdet u_harmdet (
        .clk(clk_div), .rst_n(div_rst_n),
        .enable(harm_watch), .harm(harm_s), .harmonic(harmonic)
    );

    // ---------------- band and sequencer ----------------
    rxdll_band u_band (
        .clk(clk_div), .rst_n(div_rst_n),
        .load(band_load), .load_value(band_load_value),
        .step_up(band_step_up), .step_down(band_step_down),
        .band(band), .at_slowest(at_slowest), .at_fastest(at_fastest)
    );

    rxdll_seq u_seq (
        .clk(clk_div), .rst_n(div_rst_n),
        .run(word[0]), .standby_request(levels[0]), .eq_allow(levels[1]),
        .band_hold(word[1]), .band_value(word[4:2]),
        .restart(word[5] != restart_seen),
        .early(early_s), .qualified(qualified), .lost(lost),
        .window_below(window_below), .window_above(window_above), .harmonic(harmonic),
        .at_slowest(at_slowest), .at_fastest(at_fastest),
        .band_load(band_load), .band_load_value(band_load_value),
        .band_step_up(band_step_up), .band_step_down(band_step_down),
        .acquire(acquire), .watch(watch), .harm_watch(harm_watch),
        .en(en), .en_line(en_line), .en_loop(en_loop), .preset(preset),
        .eq_en(eq_en), .eq_preset(eq_preset),
        .locked(locked), .cal_fail(cal_fail),
        .state_code(state_code), .loss_count(loss_count), .retry_count(retry_count)
    );

endmodule
