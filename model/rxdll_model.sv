// ------------------------------------------------------------------
// rxdll_model.sv  Real-number model of the RXDLL analog part
// ------------------------------------------------------------------
// Times are kept in seconds as reals, and the simulator's unit is 1 fs.
// Edges of the line, the detector and the monitor are computed once a
// reference half period from the reals below, and the detector's events
// are worked off in time order at the next rising ckp edge.
`timescale 1fs/1fs

module rxdll_model (
    input  logic       ckp,
    output logic       clk_div,
    input  logic       en,
    input  logic       en_line,
    input  logic       en_loop,
    input  logic       preset,
    input  logic [2:0] band,
    input  logic       eq_en,
    input  logic       eq_preset,
    output logic       early,
    output logic       inwin,
    output logic       harm,
    output logic       below,
    output logic       above,
    input  logic       locked       // observed by the assertions only
);

    localparam int  MAX_POINTS    = 16;
    localparam int  QUEUE         = 64;
    localparam int  GENERATIONS   = 4;
    localparam int  ALLOW_CYCLES  = 64;
    localparam real FS            = 1e-15;

    // ---------------- parameters ----------------
    string param_names [0:511];
    real   param_values[0:511];
    int    param_count = 0;

    real vdd, vlo, vmid, vhi;
    int  tune_points;
    real tune_v[0:MAX_POINTS-1];
    real tune_ln_d[0:7][0:MAX_POINTS-1];
    real icp_up, icp_dn, cap, qnet, pfd_overlap, leak, preset_tau;
    real inwin_window, early_offset;
    real eq_gain, eq_offset, eq_cm, trim_range;
    int  eq_cycles;
    real div_delay;
    real trim_slope, trim_preset_tau, trim_coupling;
    int  droop_points;
    real droop_v   [0:MAX_POINTS-1];
    real droop_rate[0:MAX_POINTS-1];

    // A parameter file may leave out a whole band, the equaliser, the
    // monitor or the divider when its case holds that block off. Using a
    // block that was left out is an error.
    bit  fitted_band[0:7];
    bit  fitted_eq, fitted_monitor, fitted_divider;

    // ---------------- state ----------------
    real vctrl      = 0.0;
    real vctrl_time = 0.0;
    real trim_time  = 0.0;
    real interval_error = -1.0; // worst interval error, updated at every rising ckp edge
    real trim_r[1:4];
    real trim_f[1:4];
    real skew_r[1:4];           // fixed stage offsets a testbench may set
    real skew_f[1:4];
    real period     = 0.0;
    real duty_time  = 0.0;
    real last_rise  = -1.0;
    real phase_error = 0.0;
    bit  phase_valid = 0;
    real trim_max   = 0.0;
    int  cycle      = 0;
    int  eq_count   = 0;
    int  assert_fails = 0;
    int  first_sign = 0;
    bit  watch_first = 0;
    int  updates    = 0;
    bit  check_band = 1;        // cleared while a testbench forces the band

    logic capture_latch = 1'b0;
    logic line_on       = 1'b0;
    logic det_on        = 1'b0;
    int   div_count     = 0;

    // detector
    real ref_queue[0:QUEUE-1];
    real fb_queue [0:QUEUE-1];
    int  ref_head = 0, ref_tail = 0, fb_head = 0, fb_tail = 0;
    int  pfd_state = 0;         // 0 idle, 1 up, -1 down
    real pfd_start = 0.0;

    // line edges, newest generation first
    real rise_r[0:GENERATIONS-1][1:4];
    bit  valid_r[0:GENERATIONS-1];
    real rise_f[0:GENERATIONS-1][1:4];
    bit  valid_f[0:GENERATIONS-1];
    real launch_r[0:GENERATIONS-1];

    // assertion bookkeeping
    int       out_of_window = 0;
    int       large_error   = 0;
    int       trim_at_limit = 0;
    logic [2:0] band_seen   = 3'd0;
    logic     locked_seen   = 1'b0;

    initial begin
        clk_div = 1'b0;
        early   = 1'b0;
        inwin   = 1'b0;
        harm    = 1'b0;
        below   = 1'b0;
        above   = 1'b0;
        for (int k = 1; k <= 4; k++) begin
            trim_r[k] = 0.0; trim_f[k] = 0.0; skew_r[k] = 0.0; skew_f[k] = 0.0;
        end
        for (int g = 0; g < GENERATIONS; g++) begin
            valid_r[g] = 0; valid_f[g] = 0;
        end
        load_params();
    end

    // ==================================================================
    // Parameter file
    // ==================================================================
    task automatic load_params();
        string file, line, name;
        int    fd, status;
        real   value;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "MODEL ERROR no parameter file: give +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "MODEL ERROR cannot open parameter file %s", file);
        while (!$feof(fd)) begin
            status = $fgets(line, fd);
            if (status <= 0) continue;
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#") begin
                    line = line.substr(0, k - 1);
                    break;
                end
            name = "";
            status = $sscanf(line, "%s %f", name, value);
            if (status == 2) begin
                param_names[param_count]  = name;
                param_values[param_count] = value;
                param_count++;
            end else if (name.len() > 0) begin
                $fatal(1, "MODEL ERROR unreadable parameter line '%s' in %s", line, file);
            end
        end
        $fclose(fd);

        vdd          = param("vdd");
        vlo          = param("vlo");
        vmid         = param("vmid");
        vhi          = param("vhi");
        tune_points  = int'(param("tune_points"));
        if (tune_points < 2 || tune_points > MAX_POINTS)
            $fatal(1, "MODEL ERROR tune_points must be 2 to %0d", MAX_POINTS);
        for (int b = 0; b < 8; b++)
            fitted_band[b] = has_param($sformatf("tune_d_%0d_0", b));
        for (int i = 0; i < tune_points; i++) begin
            tune_v[i] = param($sformatf("tune_v_%0d", i));
            if (i > 0 && tune_v[i] <= tune_v[i-1])
                $fatal(1, "MODEL ERROR tune_v_%0d does not rise", i);
            for (int b = 0; b < 8; b++) begin
                if (!fitted_band[b]) continue;
                value = param($sformatf("tune_d_%0d_%0d", b, i));
                if (value <= 0.0)
                    $fatal(1, "MODEL ERROR tune_d_%0d_%0d is not positive", b, i);
                tune_ln_d[b][i] = $ln(value);
            end
        end
        icp_up       = param("icp_up");
        icp_dn       = param("icp_dn");
        cap          = param("cap");
        qnet         = param("qnet");
        pfd_overlap  = param("pfd_overlap");
        leak         = param("leak");
        vctrl        = 0.0;
        preset_tau   = param("preset_tau");

        // blocks a case may hold off
        fitted_monitor = has_param("inwin_window");
        if (fitted_monitor) begin
            inwin_window = param("inwin_window");
            early_offset = param("early_offset");
        end
        fitted_eq = has_param("eq_gain");
        if (fitted_eq) begin
            eq_gain         = param("eq_gain");
            eq_cycles       = int'(param("eq_cycles"));
            eq_offset       = param("eq_offset");
            eq_cm           = param("eq_cm");
            trim_range      = param("trim_range");
            trim_slope      = param("trim_slope");
            trim_preset_tau = param("trim_preset_tau");
            trim_coupling   = param("trim_coupling");
            droop_points    = int'(param("trim_droop_points"));
            if (eq_cycles < 1)
                $fatal(1, "MODEL ERROR eq_cycles must be at least 1");
            if (trim_slope <= 0.0 || trim_preset_tau <= 0.0 || trim_coupling < 0.0)
                $fatal(1, "MODEL ERROR trim_slope, trim_preset_tau or trim_coupling out of range");
            if (droop_points < 2 || droop_points > MAX_POINTS)
                $fatal(1, "MODEL ERROR trim_droop_points must be 2 to %0d", MAX_POINTS);
            for (int i = 0; i < droop_points; i++) begin
                droop_v[i]    = param($sformatf("trim_droop_v_%0d", i));
                droop_rate[i] = param($sformatf("trim_droop_rate_%0d", i));
                if (i > 0 && droop_v[i] <= droop_v[i-1])
                    $fatal(1, "MODEL ERROR trim droop levels do not rise");
            end
        end
        fitted_divider = has_param("div_delay");
        if (fitted_divider)
            div_delay = param("div_delay");
    endtask

    function automatic bit has_param(string name);
        for (int k = 0; k < param_count; k++)
            if (param_names[k] == name)
                return 1;
        return 0;
    endfunction

    function automatic real param(string name);
        for (int k = 0; k < param_count; k++)
            if (param_names[k] == name)
                return param_values[k];
        $fatal(1, "MODEL ERROR missing parameter %s", name);
        return 0.0;
    endfunction

    // ==================================================================
    // Line
    // ==================================================================
    // ln(delay) is interpolated in vctrl and extended along the end
    // segments, so the delay stays positive outside the table.
    function automatic real stage_delay(int code, real v);
        int i;
        real slope;
        if (!fitted_band[code])
            $fatal(1, "MODEL ERROR band %0d has no tuning table", code);
        i = 0;
        while (i < tune_points - 2 && v > tune_v[i+1])
            i++;
        slope = (tune_ln_d[code][i+1] - tune_ln_d[code][i]) / (tune_v[i+1] - tune_v[i]);
        return $exp(tune_ln_d[code][i] + slope * (v - tune_v[i]));
    endfunction

    // vctrl at which the line is locked (four stages at the given delay)
    function automatic real lock_vctrl(int code, real line_delay);
        real low, high, middle;
        low = 0.0;
        high = vdd;
        for (int k = 0; k < 60; k++) begin
            middle = 0.5 * (low + high);
            if (4.0 * stage_delay(code, middle) > line_delay)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real now();
        return $realtime * FS;
    endfunction

    // ==================================================================
    // Control voltage
    // ==================================================================
    task automatic advance_vctrl(real t);
        real dt;
        dt = t - vctrl_time;
        if (dt <= 0.0) return;
        if (preset)
            vctrl = vmid + (vctrl - vmid) * $exp(-dt / preset_tau);
        else
            vctrl = vctrl + leak * dt / cap;
        clamp_vctrl();
        vctrl_time = t;
    endtask

    task automatic add_charge(real t, real charge);
        advance_vctrl(t);
        if (preset) return;
        vctrl = vctrl + charge / cap;
        clamp_vctrl();
        if (watch_first && first_sign == 0 && charge != 0.0)
            first_sign = charge > 0.0 ? 1 : -1;
    endtask

    task automatic clamp_vctrl();
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > vdd) vctrl = vdd;
        below = vctrl < vlo;
        above = vctrl > vhi;
    endtask

    // ==================================================================
    // Phase-frequency detector and pump
    // ==================================================================
    task automatic detector_edge(real t, bit is_ref);
        if (!(en && en_loop)) begin
            pfd_state = 0;
            return;
        end
        if (pfd_state == 0) begin
            pfd_state = is_ref ? 1 : -1;
            pfd_start = t;
        end else if ((pfd_state == 1 && !is_ref) || (pfd_state == -1 && is_ref)) begin
            // pulse, reset overlap with both sources on, switching charge
            if (pfd_state == 1)
                add_charge(t, icp_up * (t - pfd_start)
                              + (icp_up - icp_dn) * pfd_overlap + qnet);
            else
                add_charge(t, -icp_dn * (t - pfd_start)
                              + (icp_up - icp_dn) * pfd_overlap + qnet);
            pfd_state = 0;
        end
    endtask

    task automatic run_detector(real t_limit);
        real t_ref, t_fb;
        forever begin
            t_ref = ref_head != ref_tail ? ref_queue[ref_head] : 1e30;
            t_fb  = fb_head  != fb_tail  ? fb_queue[fb_head]   : 1e30;
            if (t_ref >= t_limit && t_fb >= t_limit) break;
            if (t_ref <= t_fb) begin
                ref_head = (ref_head + 1) % QUEUE;
                detector_edge(t_ref, 1);
            end else begin
                fb_head = (fb_head + 1) % QUEUE;
                detector_edge(t_fb, 0);
            end
        end
        if (!(en && en_loop)) pfd_state = 0;
    endtask

    task automatic push_ref(real t);
        ref_queue[ref_tail] = t;
        ref_tail = (ref_tail + 1) % QUEUE;
        if (ref_tail == ref_head) $fatal(1, "MODEL ERROR detector queue overflow");
    endtask

    task automatic push_fb(real t);
        fb_queue[fb_tail] = t;
        fb_tail = (fb_tail + 1) % QUEUE;
        if (fb_tail == fb_head) $fatal(1, "MODEL ERROR detector queue overflow");
    endtask

    // ==================================================================
    // Phase monitor
    // ==================================================================
    // Stage outputs of the rising family stay high for the measured high
    // time of ckp after their rising edge.
    function automatic bit high_at(int stage, real t);
        real newest;
        bit  found;
        found = 0;
        newest = -1e30;
        for (int g = 0; g < GENERATIONS; g++)
            if (valid_r[g] && rise_r[g][stage] <= t && rise_r[g][stage] > newest) begin
                newest = rise_r[g][stage];
                found = 1;
            end
        return found && (t - newest) < duty_time;
    endfunction

    task automatic sample_monitor(real t);
        early <= high_at(4, t + early_offset);
        inwin <= high_at(4, t + inwin_window) && !high_at(4, t - inwin_window);
        harm  <= !high_at(1, t) || !high_at(2, t) || !high_at(3, t);
    endtask

    // ==================================================================
    // Equaliser
    // ==================================================================
    // Intervals of the last complete cycle: P0 from the falling family
    // before it, P1 to P4 from the rising family, P5 to P0 from the next.
    task automatic equaliser_update();
        real edge_time[0:8];
        real error[0:7];
        real gain, mean;

        if (!fitted_eq)
            $fatal(1, "MODEL ERROR the equaliser runs but its parameters were left out");
        if (!(valid_r[0] && valid_f[0] && valid_f[1])) return;
        edge_time[0] = rise_f[1][4];
        for (int k = 1; k <= 4; k++) edge_time[k] = rise_r[0][k];
        for (int k = 1; k <= 4; k++) edge_time[k+4] = rise_f[0][k];
        for (int k = 0; k < 8; k++)
            error[k] = edge_time[k+1] - edge_time[k] - period / 8.0 + eq_offset;

        // stage 1's trims reach two intervals from both sides, so half gain
        for (int k = 1; k <= 4; k++) begin
            gain = k == 1 ? 0.5 * eq_gain : eq_gain;
            trim_r[k] = trim_r[k] - gain * error[k-1];
            trim_f[k] = trim_f[k] - gain * error[k+3];
        end

        mean = 0.0;
        for (int k = 1; k <= 4; k++) mean = mean + trim_r[k] + trim_f[k];
        mean = mean / 8.0;
        for (int k = 1; k <= 4; k++) begin
            trim_r[k] = limit_trim(trim_r[k] - eq_cm * mean);
            trim_f[k] = limit_trim(trim_f[k] - eq_cm * mean);
        end
        updates++;
    endtask

    function automatic real limit_trim(real value);
        if (value > trim_range) return trim_range;
        if (value < -trim_range) return -trim_range;
        return value;
    endfunction

    function automatic real largest_trim();
        real largest;
        largest = 0.0;
        for (int k = 1; k <= 4; k++) begin
            if ($abs(trim_r[k]) > largest) largest = $abs(trim_r[k]);
            if ($abs(trim_f[k]) > largest) largest = $abs(trim_f[k]);
        end
        return largest;
    endfunction

    // ==================================================================
    // Trims between updates
    // ==================================================================
    // A trim in seconds of delay sits at vdd/2 - trim / trim_slope volts.
    // The preset pulls every trim to mid-range. While the equaliser is
    // stopped each trim drifts at the rate measured at its voltage, and the
    // two trims of a stage pull together with the measured coupling.
    function automatic real trim_volts(real trim);
        return 0.5 * vdd - trim / trim_slope;
    endfunction

    function automatic real trim_delay(real volts);
        return (0.5 * vdd - volts) * trim_slope;
    endfunction

    function automatic real droop_rate_at(real v);
        int i;
        if (v <= droop_v[0]) return droop_rate[0];
        if (v >= droop_v[droop_points-1]) return droop_rate[droop_points-1];
        i = 0;
        while (v > droop_v[i+1]) i++;
        return droop_rate[i] + (droop_rate[i+1] - droop_rate[i])
               * (v - droop_v[i]) / (droop_v[i+1] - droop_v[i]);
    endfunction

    // Past the end of its range a trim no longer moves the line, so the
    // drooped delay is held at the range's end.
    task automatic droop_pair(int k, real dt);
        real rising, falling, middle, half;
        rising  = trim_volts(trim_r[k]);
        falling = trim_volts(trim_f[k]);
        rising  = rising + droop_rate_at(rising) * dt;
        falling = falling + droop_rate_at(falling) * dt;
        middle  = 0.5 * (rising + falling);
        half    = 0.5 * (falling - rising) * $exp(-2.0 * trim_coupling * dt);
        trim_r[k] = limit_trim(trim_delay(middle - half));
        trim_f[k] = limit_trim(trim_delay(middle + half));
    endtask

    task automatic advance_trims(real t);
        real dt, shrink;
        dt = t - trim_time;
        if (dt <= 0.0 || !fitted_eq) return;
        trim_time = t;
        if (eq_preset) begin
            shrink = $exp(-dt / trim_preset_tau);
            for (int k = 1; k <= 4; k++) begin
                trim_r[k] = trim_r[k] * shrink;
                trim_f[k] = trim_f[k] * shrink;
            end
        end else if (!eq_en) begin
            for (int k = 1; k <= 4; k++) droop_pair(k, dt);
        end
    endtask

    // Worst error of the eight intervals of the last complete cycle, without
    // the equaliser's sensing offset; -1 while the line has no such cycle.
    // The generations line up only at a rising ckp edge before the shift.
    function automatic real worst_interval();
        real start, stop, worst;
        if (!(valid_r[0] && valid_f[0] && valid_f[1]) || period <= 0.0) return -1.0;
        worst = 0.0;
        start = rise_f[1][4];
        for (int k = 1; k <= 8; k++) begin
            stop = k <= 4 ? rise_r[0][k] : rise_f[0][k-4];
            if ($abs(stop - start - period / 8.0) > worst) worst = $abs(stop - start - period / 8.0);
            start = stop;
        end
        return worst;
    endfunction

    // ==================================================================
    // Reference edges
    // ==================================================================
    // ckin_buf: the capture latch closes on the falling edge, the line
    // latch passes it from the next rising edge, and the detector latch
    // half a period later.
    always @(posedge ckp) begin : rising_edge
        real t, d, sum;
        t = now();
        if (last_rise >= 0.0 && (period == 0.0 || (t - last_rise) < 2.0 * period))
            period = t - last_rise;
        last_rise = t;

        run_detector(t);
        advance_vctrl(t);
        line_on = capture_latch;

        // divider, never gated
        div_count = (div_count + 1) % 4;
        if (fitted_divider && div_count == 0) clk_div <= #(longint'(div_delay / FS)) 1'b1;
        if (fitted_divider && div_count == 2) clk_div <= #(longint'(div_delay / FS)) 1'b0;

        // equaliser
        advance_trims(t);
        if (eq_preset || !en) begin
            eq_count = 0;
        end else if (eq_en && line_on && period > 0.0) begin
            eq_count++;
            if (eq_count >= eq_cycles) begin
                eq_count = 0;
                equaliser_update();
            end
        end

        interval_error = worst_interval();

        // rising family of the line
        for (int g = GENERATIONS - 1; g > 0; g--) begin
            valid_r[g] = valid_r[g-1];
            launch_r[g] = launch_r[g-1];
            for (int k = 1; k <= 4; k++) rise_r[g][k] = rise_r[g-1][k];
        end
        valid_r[0] = en && line_on && period > 0.0;
        launch_r[0] = t;
        if (valid_r[0]) begin
            d = stage_delay(band, vctrl);
            sum = 0.0;
            for (int k = 1; k <= 4; k++) begin
                sum = sum + d + trim_r[k] + skew_r[k];
                rise_r[0][k] = t + sum;
            end
            push_fb(rise_r[0][4]);
        end

        cycle++;
        check_cycle();
    end

    always @(negedge ckp) begin : falling_edge
        real t, d, sum;
        t = now();
        if (last_rise >= 0.0) duty_time = t - last_rise;
        det_on = line_on;

        for (int g = GENERATIONS - 1; g > 0; g--) begin
            valid_f[g] = valid_f[g-1];
            for (int k = 1; k <= 4; k++) rise_f[g][k] = rise_f[g-1][k];
        end
        valid_f[0] = en && line_on && period > 0.0;
        if (valid_f[0]) begin
            d = stage_delay(band, vctrl);
            sum = 0.0;
            for (int k = 1; k <= 4; k++) begin
                sum = sum + d + trim_f[k] + skew_f[k];
                rise_f[0][k] = t + sum;
            end
        end

        // complementary reference into the detector and the monitor
        if (en && det_on && period > 0.0) begin
            push_ref(t);
            if (fitted_monitor) sample_monitor(t);
            phase_valid = valid_r[0];
            if (valid_r[0]) phase_error = rise_r[0][4] - t;
        end else begin
            phase_valid = 0;
        end

        capture_latch = en_line;
    end

    // ==================================================================
    // Assertions
    // ==================================================================
    task automatic fail(string message);
        assert_fails++;
        $display("ASSERT FAIL %.4e %s", now(), message);
    endtask

    task automatic check_cycle();
        if ((^band) === 1'bx) begin
            if (en) fail("band code unknown");
        end else if (check_band && locked === 1'b1 && locked_seen === 1'b1 && band !== band_seen) begin
            fail($sformatf("band step from %0d to %0d while locked", band_seen, band));
        end
        band_seen   = band;
        locked_seen = locked;

        if (locked !== 1'b1) begin
            out_of_window = 0;
            large_error = 0;
            trim_at_limit = 0;
            return;
        end

        if (vctrl < vlo || vctrl > vhi) begin
            out_of_window++;
            if (out_of_window == ALLOW_CYCLES)
                fail($sformatf("vctrl %.4f V outside the window while locked", vctrl));
        end else begin
            out_of_window = 0;
        end

        if (phase_valid && period > 0.0 && $abs(phase_error) >= period / 16.0) begin
            large_error++;
            if (large_error == ALLOW_CYCLES)
                fail($sformatf("phase error %.3e s over T/16 while locked", phase_error));
        end else begin
            large_error = 0;
        end

        if (largest_trim() > trim_max) trim_max = largest_trim();
        if (largest_trim() >= trim_range) begin
            trim_at_limit++;
            if (trim_at_limit == ALLOW_CYCLES)
                fail("trim at the end of its range while locked");
        end else begin
            trim_at_limit = 0;
        end
    endtask

    // The equaliser's clock generator must never see the line stop while
    // it runs, so eq_en has to fall before en_line does.
    always @(negedge en_line)
        if (eq_en === 1'b1 && en === 1'b1)
            fail("en_line fell while eq_en was high");

endmodule
