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
    logic [7:0]  control_cfg, control;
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

    // Run, standby and the equaliser enable cross through their own
    // synchronisers to keep the wake latency short. The held band, its
    // enable and the restart toggle cross as one word, so that a restart
    // never overtakes a band written before it.
    rxdll_sync #(.WIDTH(3), .INIT(CONTROL_RESET[2:0])) u_control_sync (
        .clk(clk_div), .rst_n(div_rst_n), .d(control_cfg[2:0]), .q(control[2:0])
    );

    rxdll_cdc #(.WIDTH(5), .INIT(CONTROL_RESET[7:3])) u_band_cdc (
        .src_clk(cfg_clk), .src_rst_n(cfg_rst_n), .src_data(control_cfg[7:3]),
        .dst_clk(clk_div), .dst_rst_n(div_rst_n), .dst_data(control[7:3]), .dst_update()
    );

    rxdll_cdc #(.WIDTH(17)) u_status_cdc (
        .src_clk(clk_div), .src_rst_n(div_rst_n), .src_data(status),
        .dst_clk(cfg_clk), .dst_rst_n(cfg_rst_n), .dst_data(status_cfg),
        .dst_update(status_update)
    );

    // restart arrives as a toggle of the control word's top bit
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n)
            restart_seen <= CONTROL_RESET[7];
        else
            restart_seen <= control[7];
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
        .run(control[0]), .standby_request(control[1]), .eq_allow(control[2]),
        .band_hold(control[3]), .band_value(control[6:4]),
        .restart(control[7] != restart_seen),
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
