// ------------------------------------------------------------------
// tb_model.sv  Scenario testbench of the model with rxdll_ctrl
// ------------------------------------------------------------------
// Plusargs: +params=FILE +fref=HZ +duty=FRACTION +case=NAME, and per case
//   cold     none
//   relock   +standby=SECONDS
//   step     +step=SECONDS +cycles=N [+band=N +vctrl=V] [+settle=N]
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

    task automatic cold_lock(output bit ok);
        real t_release;
        rst_n = 1'b0;
        run_for(20e-9);
        rst_n = 1'b1;
        t_release = now();
        wait_locked(20e-6, ok);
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
                run_for(200.0 / fref);
                cfg_write(3'd0, 8'h07);
                while (en_line !== 1'b0) #(1 * NS);
                v_mark = model.vctrl;
                run_for(standby_s);
                model.advance_vctrl(now());
                result("standby_droop_v", model.vctrl - v_mark);
                cfg_write(3'd0, 8'h05);
                t_mark = now();
                wait_locked(20e-6, ok);
                if (ok)
                    result("relock_cycles", (now() - t_mark) * fref);
                else
                    $display("ASSERT FAIL %.4e no relock after standby", now());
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
            man_en_loop = 1'b1;
            man_en_line = 1'b1;
            man_eq_en   = 1'b1;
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
