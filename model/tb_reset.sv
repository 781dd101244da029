// ------------------------------------------------------------------
// tb_reset.sv  Reset test of rxdll_ctrl, unknown outputs
// ------------------------------------------------------------------
// Prints "RESET_UNKNOWNS n", the unknown output bits summed over every
// sample, then "RESET DONE".
`timescale 1ps/1ps

module tb_reset;

    logic       clk_div = 1'b0, cfg_clk = 1'b0, rst_n;
    logic       clocks_on = 1'b1;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_wdata = 8'h00;
    logic       cfg_we = 1'b0;
    logic       early = 1'b0, inwin = 1'b0, harm = 1'b0, below = 1'b0, above = 1'b0;

    logic       en, en_line, en_loop, preset, eq_en, eq_preset, locked, cal_fail;
    logic [2:0] band;
    logic [7:0] cfg_rdata;
    int         unknowns = 0;
    int         samples = 0;

    rxdll_ctrl dut (
        .clk_div(clk_div), .rst_n(rst_n),
        .en(en), .en_line(en_line), .en_loop(en_loop), .preset(preset), .band(band),
        .eq_en(eq_en), .eq_preset(eq_preset),
        .early(early), .inwin(inwin), .harm(harm), .below(below), .above(above),
        .cfg_clk(cfg_clk), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata), .cfg_we(cfg_we),
        .cfg_rdata(cfg_rdata), .locked(locked), .cal_fail(cal_fail)
    );

    always #1000 if (clocks_on) clk_div = ~clk_div;
    always #3750 if (clocks_on) cfg_clk = ~cfg_clk;

    // ---------------- sampling ----------------
    task automatic sample();
        logic [20:0] outputs;
        outputs = {en, en_line, en_loop, preset, band, eq_en, eq_preset, locked, cal_fail, cfg_rdata};
        for (int k = 0; k < 21; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknowns++;
        samples++;
    endtask

    initial begin
        // reset from power-up with both clocks running
        #100;
        rst_n = 1'b0;
        #400;
        sample();
        #20000;
        sample();
        rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk_div);
            sample();
        end

        // a second reset with both clocks stopped takes effect at once
        clocks_on = 1'b0;
        #5000;
        rst_n = 1'b0;
        #100;
        sample();
        clocks_on = 1'b1;
        #20000;
        rst_n = 1'b1;
        repeat (100) begin
            @(negedge clk_div);
            sample();
        end

        $display("RESET_SAMPLES %0d", samples);
        $display("RESET_UNKNOWNS %0d", unknowns);
        $display("RESET DONE");
        $finish;
    end

endmodule
