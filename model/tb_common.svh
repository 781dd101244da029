// ------------------------------------------------------------------
// tb_common.svh  Reference, bus and controller of the model benches
// ------------------------------------------------------------------
    localparam real FS = 1e-15;
    localparam real NS = 1e6;

    // ---------------- clocks and bus ----------------
    logic       ckp = 1'b0;
    logic       ref_running = 1'b0;
    longint     period_fs = 500000, high_fs = 250000;
    logic       cfg_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_wdata = 8'h00;
    logic       cfg_we = 1'b0;
    logic [7:0] cfg_rdata;

    // ---------------- controller ----------------
    logic       clk_div;
    logic       early, inwin, harm, below, above;
    logic       en, en_line, en_loop, preset, eq_en, eq_preset;
    logic [2:0] band;
    logic       locked, cal_fail;

    rxdll_ctrl dut (
        .clk_div(clk_div), .rst_n(rst_n),
        .en(en), .en_line(en_line), .en_loop(en_loop), .preset(preset),
        .band(band), .eq_en(eq_en), .eq_preset(eq_preset),
        .early(early), .inwin(inwin), .harm(harm), .below(below), .above(above),
        .cfg_clk(cfg_clk), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we),
        .cfg_rdata(cfg_rdata), .locked(locked), .cal_fail(cal_fail)
    );

    // ---------------- reference ----------------
    initial begin
        #(1 * NS);
        forever begin
            if (ref_running) begin
                ckp = 1'b1;
                #(high_fs);
                ckp = 1'b0;
                #(period_fs - high_fs);
            end else begin
                #(period_fs);
            end
        end
    end

    // ---------------- helpers ----------------
    function automatic real now();
        return $realtime * FS;
    endfunction

    task automatic run_for(input real seconds);
        #(longint'(seconds / FS));
    endtask

    task automatic cfg_write(input logic [2:0] addr, input logic [7:0] data);
        @(negedge cfg_clk);
        cfg_addr  = addr;
        cfg_wdata = data;
        cfg_we    = 1'b1;
        @(negedge cfg_clk);
        cfg_we    = 1'b0;
    endtask

    // wait for locked or cal_fail, false on a time-out
    task automatic wait_settled(input real limit_s, output bit done);
        real limit;
        limit = now() + limit_s;
        while (locked !== 1'b1 && cal_fail !== 1'b1 && now() < limit)
            #(1 * NS);
        done = locked === 1'b1 || cal_fail === 1'b1;
    endtask
