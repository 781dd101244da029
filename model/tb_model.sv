// ------------------------------------------------------------------
// tb_model.sv  Scenario testbench of the model with rxdll_ctrl
// ------------------------------------------------------------------
// Plusargs: +params=FILE +fref=HZ +duty=FRACTION +case=NAME, and per case
//   cold     [+trims=low|high]
//   relock   +standby=SECONDS
//   step     +step=SECONDS +cycles=N [+band=N +vctrl=V] [+settle=N] [+hold_eq=1]
//   long     +time=SECONDS
//   start    +phase=FRACTION [+band=N +vctrl=V]
// Output: "RESULT name value" in SI units, "TRACE cycle phase_error_s"
// (step), "ASSERT FAIL time message" for each failed assertion, and
// "MODEL DONE" last. A positive phase error means P4 is late.
`timescale 1fs/1fs

module tb_model;

    // ---------------- settings ----------------
    string case_name;
    real   fref       = 2.0e9;
    real   duty       = 0.5;
    real   standby_s  = 1.0e-6;
    real   step_s     = 40e-12;
    int    cycles     = 100;
    int    settle     = 64;
    real   time_s     = 20e-6;
    real   phase      = 0.0;
    int    band_arg   = -1;
    real   vctrl_arg  = -1.0;
    int    hold_eq    = 0;
    string trims_arg  = "";

    // relock trims as shares of the range, summing to zero
    real spread_r[0:3] = '{0.8, -0.8, 0.0, 0.4};
    real spread_f[0:3] = '{-0.8, 0.8, 0.0, -0.4};
    localparam real RELOCK_LIMIT = 20000.0;  // cycles

    `include "tb_common.svh"

    // a case may drive the analog controls itself instead of the logic
    logic       manual = 1'b0;
    logic       man_en = 1'b0, man_en_line = 1'b0, man_en_loop = 1'b0, man_preset = 1'b1;
    logic       man_eq_en = 1'b0, man_eq_preset = 1'b1;
    logic [2:0] man_band = 3'd0;

    rxdll_model model (
        .ckp(ckp), .clk_div(clk_div),
        .en(manual ? man_en : en),
        .en_line(manual ? man_en_line : en_line),
        .en_loop(manual ? man_en_loop : en_loop),
        .preset(manual ? man_preset : preset),
        .band(manual ? man_band : band),
        .eq_en(manual ? man_eq_en : eq_en),
        .eq_preset(manual ? man_eq_preset : eq_preset),
        .early(early), .inwin(inwin), .harm(harm), .below(below), .above(above),
        .locked(manual ? 1'b0 : locked)
    );

    always #(5 * NS) cfg_clk = ~cfg_clk;

    // ---------------- helpers ----------------
    task automatic wait_locked(input real limit_s, output bit ok);
        wait_settled(limit_s, ok);
        ok = locked === 1'b1;
    endtask

    task automatic result(input string name, input real value);
        $display("RESULT %s %.6e", name, value);
    endtask

    task automatic count(input string name, input int value);
        $display("RESULT %s %0d", name, value);
    endtask

    function automatic int search_band(real vmid);
        for (int b = 0; b < 8; b++)
            if (4.0 * model.stage_delay(b, vmid) > duty / fref)
                return b;
        return 7;
    endfunction

    // vctrl that moves the line by the given delay from its value at v
    function automatic real displaced_vctrl(int code, real v, real delta);
        return model.lock_vctrl(code, 4.0 * model.stage_delay(code, v) + delta);
    endfunction

    task automatic start_manual(input int code, input real v);
        manual        = 1'b1;
        man_band      = code[2:0];
        man_en        = 1'b1;
        man_preset    = 1'b0;
        man_eq_preset = 1'b0;
        model.vctrl   = v;
        model.advance_vctrl(now());
    endtask

    // every trim at the low or high end of its voltage range, which is
    // the slow or the fast end of its delay
    task automatic set_trims(input string side);
        real value;
        if (side == "low") value = model.trim_range;
        else if (side == "high") value = -model.trim_range;
        else $fatal(1, "MODEL ERROR +trims must be low or high, not %s", side);
        for (int k = 1; k <= 4; k++) begin
            model.trim_r[k] = value;
            model.trim_f[k] = value;
        end
    endtask

    // locked, with every trim inside its range and every interval within 3 ps
    task automatic wait_equalised(input real limit_s, output bit ok);
        real limit, worst;
        limit = now() + limit_s;
        ok = 0;
        while (!ok && now() < limit) begin
            @(posedge ckp);
            worst = model.interval_error;
            ok = locked === 1'b1 && worst >= 0.0 && worst < 3e-12
                 && model.largest_trim() < model.trim_range;
        end
    endtask

    task automatic cold_lock(output bit ok);
        real t_release;
        if (!(model.fitted_monitor && model.fitted_divider))
            $fatal(1, "MODEL ERROR the logic needs the monitor and divider parameters");
        rst_n = 1'b0;
        run_for(20e-9);
        if (trims_arg != "") set_trims(trims_arg);
        rst_n = 1'b1;
        t_release = now();
        wait_locked(20e-6, ok);
        if (ok && trims_arg != "") begin
            wait_equalised(20e-6, ok);
            if (!ok) $display("ASSERT FAIL %.4e trims not back in range or intervals not equalised", now());
        end
        if (ok) begin
            result("cold_lock_s", now() - t_release);
            count("band", band);
            result("vctrl", model.vctrl);
        end else begin
            $display("ASSERT FAIL %.4e no lock after reset (cal_fail %b, band %0d)",
                     now(), cal_fail, band);
        end
        count("cal_fail", cal_fail === 1'b1);
    endtask

    // ---------------- cases ----------------
    initial begin
        bit ok;
        real t_mark, v_mark;

        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "MODEL ERROR no case: give +case=cold|relock|step|long|start");
        void'($value$plusargs("fref=%f", fref));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("standby=%f", standby_s));
        void'($value$plusargs("step=%f", step_s));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("time=%f", time_s));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("band=%d", band_arg));
        void'($value$plusargs("vctrl=%f", vctrl_arg));
        void'($value$plusargs("hold_eq=%d", hold_eq));
        void'($value$plusargs("trims=%s", trims_arg));
        if (fref <= 0.0 || duty <= 0.0 || duty >= 1.0)
            $fatal(1, "MODEL ERROR fref must be positive and duty between 0 and 1");
        period_fs = longint'(1.0 / fref / FS);
        high_fs   = longint'(duty * period_fs);

        ref_running = 1'b1;
        #(2 * NS);

        if (case_name == "cold") begin
            cold_lock(ok);
            if (ok) run_for(200.0 / fref);
        end else if (case_name == "relock") begin
            cold_lock(ok);
            if (ok) begin
                real held_r[1:4], held_f[1:4], droop;

                // stage offsets held by trims near mid-range and near both ends
                for (int k = 1; k <= 4; k++) begin
                    model.trim_r[k] = spread_r[k-1] * model.trim_range;
                    model.trim_f[k] = spread_f[k-1] * model.trim_range;
                    model.skew_r[k] = -model.trim_r[k];
                    model.skew_f[k] = -model.trim_f[k];
                end
                run_for(200.0 / fref);
                if (model.interval_error < 0.0 || model.interval_error >= 3e-12)
                    $display("ASSERT FAIL %.4e intervals not equalised before standby", now());

                cfg_write(3'd0, 8'h07);
                while (en_line !== 1'b0) #(1 * NS);
                v_mark = model.vctrl;
                for (int k = 1; k <= 4; k++) begin
                    held_r[k] = model.trim_volts(model.trim_r[k]);
                    held_f[k] = model.trim_volts(model.trim_f[k]);
                end
                run_for(standby_s);
                model.advance_vctrl(now());
                model.advance_trims(now());
                result("standby_droop_v", model.vctrl - v_mark);
                droop = 0.0;
                for (int k = 1; k <= 4; k++) begin
                    if ($abs(model.trim_volts(model.trim_r[k]) - held_r[k]) > $abs(droop))
                        droop = model.trim_volts(model.trim_r[k]) - held_r[k];
                    if ($abs(model.trim_volts(model.trim_f[k]) - held_f[k]) > $abs(droop))
                        droop = model.trim_volts(model.trim_f[k]) - held_f[k];
                end
                result("trim_droop_v", droop);

                cfg_write(3'd0, 8'h05);
                t_mark = now();
                wait_locked(20e-6, ok);
                if (ok) begin
                    result("relock_lock_cycles", (now() - t_mark) * fref);
                    result("wake_interval_s", model.interval_error);
                    wait_equalised(RELOCK_LIMIT / fref - (now() - t_mark), ok);
                    result("relock_cycles", (now() - t_mark) * fref);
                    count("relock_equalised", ok);
                end else begin
                    $display("ASSERT FAIL %.4e no relock after standby", now());
                end
                run_for(100.0 / fref);
            end
        end else if (case_name == "step") begin
            int  code;
            real v;
            if (band_arg >= 0 && vctrl_arg >= 0.0) begin
                code = band_arg;
                v = vctrl_arg;
            end else begin
                cold_lock(ok);
                run_for(100.0 / fref);
                code = band;
                v = model.vctrl;
            end
            start_manual(code, v);
            man_en_loop   = 1'b1;
            man_en_line   = 1'b1;
            man_eq_en     = !hold_eq;
            man_eq_preset = hold_eq != 0;
            repeat (settle) @(posedge ckp);

            // moved after a falling edge, so the next rising edge launches
            // the first displaced cycle
            @(negedge ckp);
            #1;
            model.vctrl = displaced_vctrl(code, model.vctrl, step_s);
            model.advance_vctrl(now());
            for (int n = 0; n < cycles; n++) begin
                @(negedge ckp);
                #1;
                $display("TRACE %0d %.6e", n, model.phase_error);
            end
            count("band", code);
            result("vctrl", model.vctrl);
        end else if (case_name == "long") begin
            cold_lock(ok);
            if (ok) begin
                model.trim_max = 0.0;
                run_for(time_s);
                result("trim_max_s", model.trim_max);
                result("trim_range_s", model.trim_range);
                count("eq_updates", model.updates);
            end
        end else if (case_name == "start") begin
            int  code;
            real v, line_delay;
            code = band_arg >= 0 ? band_arg : search_band(model.vmid);
            v = vctrl_arg >= 0.0 ? vctrl_arg : model.vmid;
            start_manual(code, v);
            man_en_loop = 1'b1;
            repeat (8) @(posedge ckp);
            #(longint'(phase * period_fs));
            model.watch_first = 1;
            man_en_line = 1'b1;
            repeat (24) @(posedge ckp);
            line_delay = 4.0 * model.stage_delay(code, v);
            count("first_sign", model.first_sign);
            count("expected_sign", line_delay > duty / fref ? 1 : -1);
            count("band", code);
        end else begin
            $fatal(1, "MODEL ERROR unknown case %s", case_name);
        end

        count("assert_fails", model.assert_fails);
        $display("MODEL DONE");
        $finish;
    end

endmodule
