// ------------------------------------------------------------------
// tb_logic.sv  Self-checking bench of rxdll_ctrl around the model
// ------------------------------------------------------------------
// One case a run: +case=NAME +params=FILE. Prints "CHECK FAIL case text"
// for each failed check, "CHECK PASS case text" for each one met, and
// "LOGIC DONE case checks failures" last.
`timescale 1fs/1fs

module tb_logic;

    localparam logic [2:0] A_CTRL = 3'd0, A_BAND = 3'd1, A_CMD = 3'd2, A_STATUS = 3'd3;
    localparam logic [2:0] A_BANDSTAT = 3'd4, A_EVENTS = 3'd5, A_VERSION = 3'd6;
    localparam logic [2:0] A_SCRATCH = 3'd7;
    localparam logic [7:0] CTRL_RUN = 8'h05, CTRL_STANDBY = 8'h07, CTRL_HOLD = 8'h0d;

    string case_name;
    int    checks = 0;
    int    failures = 0;

    `include "tb_common.svh"

    // fault injection on the analog side
    logic       force_band = 1'b0, force_loop = 1'b0;
    logic [2:0] forced_band = 3'd0;

    rxdll_model model (
        .ckp(ckp), .clk_div(clk_div),
        .en(en), .en_line(en_line), .en_loop(force_loop ? 1'b0 : en_loop), .preset(preset),
        .band(force_band ? forced_band : band), .eq_en(eq_en), .eq_preset(eq_preset),
        .early(early), .inwin(inwin), .harm(harm), .below(below), .above(above),
        .locked(locked)
    );

    // 7.5 ns keeps the bus clock unrelated to every clk_div used here
    longint cfg_half_fs = 3750000;
    always #(cfg_half_fs) cfg_clk = ~cfg_clk;

    // ==================================================================
    // Helpers
    // ==================================================================
    function automatic real period_s();
        return period_fs * FS;
    endfunction

    task automatic set_fref(input real hz);
        period_fs = longint'(1.0 / hz / FS);
        high_fs   = period_fs / 2;
    endtask

    task automatic check(input bit ok, input string text);
        checks++;
        if (ok) begin
            $display("CHECK PASS %s %s", case_name, text);
        end else begin
            failures++;
            $display("CHECK FAIL %s %s", case_name, text);
        end
    endtask

    task automatic cfg_read(input logic [2:0] addr, output logic [7:0] data);
        @(negedge cfg_clk);
        cfg_addr = addr;
        @(negedge cfg_clk);
        data = cfg_rdata;
    endtask

    real wait_limit;

    `define WAIT_LEVEL(signal, level, limit_s, seen) \
        begin \
            wait_limit = now() + (limit_s); \
            while ((signal) !== (level) && now() < wait_limit) #(0.1 * NS); \
            seen = (signal) === (level); \
        end

    // band that the search must pick: the first that reads late at vmid
    function automatic int search_band();
        for (int b = 0; b < 8; b++)
            if (4.0 * model.stage_delay(b, model.vmid) > period_s() / 2.0)
                return b;
        return 7;
    endfunction

    task automatic reset_and_start();
        rst_n = 1'b0;
        ref_running = 1'b1;
        run_for(20e-9);
        rst_n = 1'b1;
    endtask

    // ---------------- watchers ----------------
    // band at the first release of the pump, band changes before and after
    // lock, lock losses, unknown outputs
    int   band_at_release = -1;
    int   steps_before_lock = 0;
    int   steps_in_lock = 0;
    int   lock_losses = 0;
    int   unknown_seen = 0;
    int   releases = 0;
    logic [2:0] band_last = 3'd0;
    logic locked_last = 1'b0;
    logic en_loop_last = 1'b0;

    always @(posedge clk_div) begin
        if (rst_n) begin
            if ((^{en, en_line, en_loop, preset, band, eq_en, eq_preset, locked, cal_fail})
                === 1'bx) begin
                if (unknown_seen == 0)
                    $display("UNKNOWN %s %.4e", case_name, now());
                unknown_seen++;
            end
            if (en_loop === 1'b1 && en_loop_last !== 1'b1) begin
                if (releases == 0) band_at_release = band;
                releases++;
            end
            if (band !== band_last && en_loop_last === 1'b1 && !force_band) begin
                if (locked_last === 1'b1) steps_in_lock++;
                else steps_before_lock++;
            end
            if (locked_last === 1'b1 && locked !== 1'b1) lock_losses++;
            band_last    = band;
            locked_last  = locked;
            en_loop_last = en_loop;
        end
    end

    task automatic clear_watch();
        steps_before_lock = 0;
        steps_in_lock = 0;
        lock_losses = 0;
        releases = 0;
        band_at_release = -1;
    endtask

    // ==================================================================
    // Cases
    // ==================================================================
    task automatic cold_case(input real hz);
        bit done;
        real t_start;
        int expected;
        set_fref(hz);
        expected = search_band();
        reset_and_start();
        t_start = now();
        wait_settled(5e-6, done);
        check(locked === 1'b1, $sformatf("locks at %.2f GHz", hz * 1e-9));
        check(now() - t_start <= 1e-6, $sformatf("cold lock in %.1f ns, within 1 us",
                                                (now() - t_start) * 1e9));
        check(band_at_release == expected, $sformatf("search picks band %0d (expected %0d)",
                                                    band_at_release, expected));
        check(steps_before_lock == 0, $sformatf("no window step in a band that holds lock (%0d)",
                                               steps_before_lock));
        run_for(1e-6);
        check(locked === 1'b1 && lock_losses == 0, "lock held for 1 us");
        check(steps_in_lock == 0, "no band step in lock");
        check(cal_fail === 1'b0, "cal_fail low");
    endtask

    task automatic range_case(input real hz, input int end_band);
        bit done;
        logic [7:0] data;
        set_fref(hz);
        reset_and_start();
        wait_settled(20e-6, done);
        check(cal_fail === 1'b1, $sformatf("cal_fail at %.2f GHz", hz * 1e-9));
        check(locked !== 1'b1, "never locked");
        check(releases > 0, "vctrl released before cal_fail");
        check(band === 3'(end_band), $sformatf("ends in band %0d (expected %0d)", band, end_band));
        run_for(0.2e-6);
        cfg_read(A_STATUS, data);
        check(data[1] === 1'b1 && data[0] === 1'b0, $sformatf("STATUS reads cal_fail (%h)", data));

        // a restart runs the calibration again and fails again, so nothing hangs
        cfg_write(A_CMD, 8'h01);
        `WAIT_LEVEL(cal_fail, 1'b0, 1e-6, done)
        check(done, "restart clears cal_fail");
        wait_settled(20e-6, done);
        check(cal_fail === 1'b1, "restart ends in cal_fail again");
        check(!((^{en, en_line, en_loop, preset, band, eq_en, eq_preset, cfg_rdata}) === 1'bx),
              $sformatf("no unknown output after cal_fail (%b %b %b %b %b %b %b %b)", en, en_line,
                        en_loop, preset, band, eq_en, eq_preset, cfg_rdata));
    endtask

    task automatic step_case();
        bit done;
        int searched;
        set_fref(2.4e9);
        searched = search_band();
        reset_and_start();
        wait_settled(5e-6, done);
        check(locked === 1'b1, "locks at 2.40 GHz");
        check(band_at_release == searched, $sformatf("search picks band %0d (expected %0d)",
                                                    band_at_release, searched));
        check(steps_before_lock == 1, $sformatf("one window step before lock (%0d)",
                                               steps_before_lock));
        check(band === 3'(searched - 1), $sformatf("locked one band faster, band %0d", band));
        run_for(2e-6);
        check(steps_in_lock == 0 && lock_losses == 0, "no band step and no loss in lock");
    endtask

    // the reference rises slowly until vctrl leaves the window in lock
    task automatic drift_case();
        bit done;
        int start_band;
        real hz;
        set_fref(2.0e9);
        reset_and_start();
        wait_settled(5e-6, done);
        start_band = band;
        clear_watch();
        hz = 2.0e9;
        while (hz < 2.5e9 && lock_losses == 0) begin
            hz = hz * 1.002;
            set_fref(hz);
            run_for(20e-9);
        end
        check(lock_losses == 1, $sformatf("loss of lock as vctrl leaves the window (%.3f GHz)",
                                          hz * 1e-9));
        check(steps_in_lock == 0, "no band step while locked");
        wait_settled(5e-6, done);
        check(locked === 1'b1, "relocks after the drift");
        check(band === 3'(start_band - 1), $sformatf("one band faster, band %0d", band));
        check(steps_before_lock == 1, $sformatf("one window step (%0d)", steps_before_lock));
    endtask

    // a phase step of 60 ps, beyond the monitor's window, held for 40 cycles
    task automatic phase_case();
        bit done;
        logic [7:0] data;
        int start_band;
        real t_step;
        set_fref(2.0e9);
        reset_and_start();
        wait_settled(5e-6, done);
        run_for(0.5e-6);
        start_band = band;
        clear_watch();
        // the pump is held off for 40 reference cycles, longer than the loop
        // would take to pull the error back inside the monitor's window
        force_loop = 1'b1;
        model.vctrl = model.lock_vctrl(band, 4.0 * model.stage_delay(band, model.vctrl) + 60e-12);
        model.advance_vctrl(now());
        t_step = now();
        repeat (40) @(posedge ckp);
        force_loop = 1'b0;
        `WAIT_LEVEL(locked, 1'b0, 200 * period_s(), done)
        check(done, "loss of lock after a 60 ps phase step");
        `WAIT_LEVEL(locked, 1'b1, 2e-6, done)
        check(done, "relocks after the phase step");
        check((now() - t_step) / period_s() <= 200.0,
              $sformatf("relock in %.0f reference cycles", (now() - t_step) / period_s()));
        check(band === 3'(start_band) && steps_before_lock == 0, "band kept");
        run_for(0.2e-6);
        cfg_read(A_EVENTS, data);
        check(data[3:0] === 4'd1, $sformatf("EVENTS counts one loss (%h)", data));
    endtask

    // the line forced into band 7 at three half periods, paired one period late
    task automatic harmonic_case();
        bit done;
        int start_band;
        set_fref(3.0e9);
        reset_and_start();
        wait_settled(5e-6, done);
        check(locked === 1'b1, "locks at 3.00 GHz");
        start_band = band;
        run_for(0.2e-6);
        clear_watch();

        model.check_band = 0;
        forced_band = 3'd7;
        force_band = 1'b1;
        force_loop = 1'b1;
        model.vctrl = model.lock_vctrl(7, 1.5 * period_s());
        model.advance_vctrl(now());
        check(model.vctrl > model.vlo && model.vctrl < model.vhi,
              $sformatf("harmonic point inside the window (%.3f V)", model.vctrl));
        repeat (4) @(posedge ckp);
        force_loop = 1'b0;
        repeat (8) @(posedge ckp);
        check(harm === 1'b1, "monitor reports the harmonic pattern");

        `WAIT_LEVEL(preset, 1'b1, 2e-6, done)
        check(done, "harmonic pattern presets vctrl");
        force_band = 1'b0;
        model.check_band = 1;
        wait_settled(5e-6, done);
        check(locked === 1'b1, "relocks after the harmonic");
        check(band === 3'(start_band), $sformatf("back in band %0d", band));
        run_for(0.5e-6);
        check(harm === 1'b0 && locked === 1'b1, "no harmonic pattern after recovery");
    endtask

    task automatic standby_case();
        bit done;
        int start_band, edges;
        real v_start, t_wake;
        logic [7:0] data;
        set_fref(2.0e9);
        reset_and_start();
        wait_settled(5e-6, done);
        run_for(0.2e-6);
        start_band = band;
        clear_watch();

        cfg_write(A_CTRL, CTRL_STANDBY);
        `WAIT_LEVEL(en_line, 1'b0, 1e-6, done)
        check(done && en_loop === 1'b0, "standby gates line and detector");
        check(eq_en === 1'b0 && en === 1'b1, "equaliser stopped, bias kept");
        v_start = model.vctrl;
        edges = 0;
        fork
            begin : count_edges
                forever @(posedge clk_div) edges++;
            end
            run_for(2e-6);
        join_any
        disable count_edges;
        check(edges >= 2e-6 / (4.0 * period_s()) - 2, $sformatf("clk_div runs in standby (%0d edges)", edges));
        cfg_read(A_STATUS, data);
        check(data[2] === 1'b1 && data[0] === 1'b0, $sformatf("STATUS reads standby (%h)", data));
        model.advance_vctrl(now());
        check($abs(model.vctrl - v_start) < 5e-3, $sformatf("vctrl kept, moved %.2f mV",
                                                       (model.vctrl - v_start) * 1e3));
        check(band === 3'(start_band), "band kept");

        cfg_write(A_CTRL, CTRL_RUN);
        t_wake = now();
        `WAIT_LEVEL(locked, 1'b1, 2e-6, done)
        check(done, "relocks after wake");
        check((now() - t_wake) / period_s() <= 200.0,
              $sformatf("relock in %.0f reference cycles", (now() - t_wake) / period_s()));
        check(band === 3'(start_band) && steps_before_lock == 0, "same band after wake");
    endtask

    task automatic refstop_case();
        bit done;
        logic [7:0] data;
        int presets;
        set_fref(2.0e9);
        reset_and_start();
        wait_settled(5e-6, done);
        run_for(0.2e-6);
        clear_watch();

        ref_running = 1'b0;
        run_for(2e-6);
        cfg_read(A_STATUS, data);
        check(data[4] === 1'b1 && data[5] === 1'b1, $sformatf("clk_div stop flagged (%h)", data));

        // the reference returns at another frequency
        presets = 0;
        set_fref(2.4e9);
        ref_running = 1'b1;
        fork
            begin : count_presets
                forever @(posedge preset) presets++;
            end
            begin
                run_for(0.2e-6);
                wait_settled(5e-6, done);
                run_for(0.2e-6);
            end
        join_any
        disable count_presets;
        check(presets > 0, "calibration restarted after the stop");
        check(locked === 1'b1, "locked again");
        check(band === 3'(search_band()), $sformatf("band %0d for 2.4 GHz", band));
        cfg_read(A_STATUS, data);
        check(data[4] === 1'b0 && data[5] === 1'b1, $sformatf("stop cleared, seen bit kept (%h)", data));
        cfg_write(A_STATUS, 8'h20);
        cfg_read(A_STATUS, data);
        check(data[5] === 1'b0, "seen bit cleared by writing 1");
    endtask

    task automatic regs_case(input real hz, input logic [2:0] held);
        bit done;
        logic [7:0] data;
        set_fref(hz);
        reset_and_start();
        repeat (4) @(posedge cfg_clk);

        cfg_read(A_VERSION, data);  check(data === 8'h01, $sformatf("VERSION %h", data));
        cfg_read(A_CTRL, data);     check(data === 8'h05, $sformatf("CTRL reset %h", data));
        cfg_read(A_BAND, data);     check(data === 8'h03, $sformatf("BAND reset %h", data));
        cfg_read(A_SCRATCH, data);  check(data === 8'h00, $sformatf("SCRATCH reset %h", data));
        cfg_write(A_SCRATCH, 8'ha5);
        cfg_read(A_SCRATCH, data);  check(data === 8'ha5, "SCRATCH a5");
        cfg_write(A_SCRATCH, 8'h5a);
        cfg_read(A_SCRATCH, data);  check(data === 8'h5a, "SCRATCH 5a");
        cfg_read(A_CMD, data);      check(data === 8'h00, "CMD reads 0");

        wait_settled(5e-6, done);
        run_for(0.1e-6);
        cfg_read(A_STATUS, data);
        check(data[0] === 1'b1 && data[3] === 1'b0, $sformatf("STATUS locked (%h)", data));
        cfg_read(A_BANDSTAT, data);
        check(data[2:0] === band && data[7:4] === 4'd6, $sformatf("BANDSTAT %h", data));
        cfg_read(A_EVENTS, data);
        check(data === 8'h00, $sformatf("EVENTS %h", data));

        // held band through the word crossing, then the search again
        cfg_write(A_BAND, {5'd0, held});
        cfg_write(A_CTRL, CTRL_HOLD);
        cfg_write(A_CMD, 8'h01);
        `WAIT_LEVEL(locked, 1'b0, 1e-6, done)
        wait_settled(5e-6, done);
        check(locked === 1'b1 && band === held, $sformatf("locks in held band %0d (%0d)", held, band));
        run_for(0.1e-6);
        cfg_read(A_BANDSTAT, data);
        check(data[2:0] === held, $sformatf("BANDSTAT reads the held band (%h)", data));
        cfg_write(A_CTRL, CTRL_RUN);
        cfg_write(A_CMD, 8'h01);
        `WAIT_LEVEL(locked, 1'b0, 1e-6, done)
        wait_settled(5e-6, done);
        check(locked === 1'b1 && band === 3'(search_band()), $sformatf("search again, band %0d", band));

        // run low powers down, high calibrates again
        cfg_write(A_CTRL, 8'h04);
        `WAIT_LEVEL(en, 1'b0, 1e-6, done)
        check(done && en_line === 1'b0 && locked === 1'b0, "run low powers down");
        run_for(0.1e-6);
        cfg_read(A_BANDSTAT, data);
        check(data[7:4] === 4'd0, $sformatf("state OFF (%h)", data));
        cfg_write(A_CTRL, CTRL_RUN);
        wait_settled(5e-6, done);
        check(locked === 1'b1, "locks after run high");
    endtask


    // Run low, the held band and run high with band_hold in one write, back
    // to back: the loop must start in the band written with run.
    task automatic hold_with_run_case(input real hz, input logic [2:0] held);
        bit done;
        logic [7:0] data;
        set_fref(hz);
        reset_and_start();
        wait_settled(5e-6, done);
        check(locked === 1'b1, $sformatf("locks at %.2f GHz after reset", hz * 1e-9));
        run_for(0.2e-6);
        clear_watch();

        cfg_write(A_CTRL, 8'h04);
        cfg_write(A_BAND, {5'd0, held});
        cfg_write(A_CTRL, CTRL_HOLD);
        `WAIT_LEVEL(locked, 1'b0, 1e-6, done)
        wait_settled(5e-6, done);
        check(band_at_release == held, $sformatf("first release in held band %0d (%0d)",
                                                 held, band_at_release));
        check(locked === 1'b1 && band === held, $sformatf("locks in held band %0d (%0d)", held, band));
        check(cal_fail === 1'b0, "cal_fail low");
        check(steps_before_lock == 0, $sformatf("no window step (%0d)", steps_before_lock));
        run_for(1e-6);
        check(locked === 1'b1 && band === held && cal_fail === 1'b0, "lock held for 1 us in the held band");
        cfg_read(A_BANDSTAT, data);
        check(data[2:0] === held && data[7:4] === 4'd6, $sformatf("BANDSTAT %h", data));
    endtask

    // ==================================================================
    // Main
    // ==================================================================
    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "LOGIC ERROR no case: give +case=NAME");

        if (case_name == "cold_1g6")        cold_case(1.6e9);
        else if (case_name == "cold_2g0")   cold_case(2.0e9);
        else if (case_name == "cold_2g4")   cold_case(2.4e9);
        else if (case_name == "range_low")  range_case(0.8e9, 7);
        else if (case_name == "range_high") range_case(5.0e9, 0);
        else if (case_name == "band_step")  step_case();
        else if (case_name == "drift")      drift_case();
        else if (case_name == "phase_loss") phase_case();
        else if (case_name == "harmonic")   harmonic_case();
        else if (case_name == "standby")    standby_case();
        else if (case_name == "refstop")    refstop_case();
        else if (case_name == "regs")       regs_case(2.0e9, 3'd2);
        else if (case_name == "regs_fast_bus") begin
            // a bus clock of 1 GHz, faster than clk_div at 1.6 GHz
            cfg_half_fs = 500000;
            regs_case(1.6e9, 3'd5);
        end
        else if (case_name == "hold_with_run") hold_with_run_case(2.0e9, 3'd2);
        else if (case_name == "hold_with_run_fast_bus") begin
            cfg_half_fs = 500000;
            hold_with_run_case(1.6e9, 3'd5);
        end
        else $fatal(1, "LOGIC ERROR unknown case %s", case_name);

        check(unknown_seen == 0, $sformatf("no unknown output (%0d cycles)", unknown_seen));
        check(model.assert_fails == 0, $sformatf("model assertions (%0d failed)", model.assert_fails));
        $display("LOGIC DONE %s %0d %0d", case_name, checks, failures);
        $finish;
    end

endmodule
