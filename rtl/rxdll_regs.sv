// ------------------------------------------------------------------
// rxdll_regs.sv  Register block on the configuration clock
// ------------------------------------------------------------------
module rxdll_regs #(
    parameter int STOP_CYCLES = 64
) (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic [2:0]  cfg_addr,
    input  logic [7:0]  cfg_wdata,
    input  logic        cfg_we,
    output logic [7:0]  cfg_rdata,

    output logic [7:0]  control,
    input  logic [16:0] status,
    input  logic        status_update
);

    // ---------------- map ----------------
    localparam logic [2:0] A_CTRL     = 3'd0;
    localparam logic [2:0] A_BAND     = 3'd1;
    localparam logic [2:0] A_CMD      = 3'd2;
    localparam logic [2:0] A_STATUS   = 3'd3;
    localparam logic [2:0] A_BANDSTAT = 3'd4;
    localparam logic [2:0] A_EVENTS   = 3'd5;
    localparam logic [2:0] A_VERSION  = 3'd6;
    localparam logic [2:0] A_SCRATCH  = 3'd7;

    localparam logic [7:0] VERSION = 8'h01;

    logic [3:0] ctrl;           // band_hold, eq_allow, standby, run
    logic [2:0] band_value;
    logic       restart_toggle;
    logic [7:0] scratch;
    logic [6:0] idle_count;
    logic       clk_stopped;
    logic       stop_seen;

    assign control = {restart_toggle, band_value, ctrl};

    // ---------------- writes and clk_div watchdog ----------------
    // A stop is declared after STOP_CYCLES configuration cycles without a
    // status transfer. The first transfer after a stop restarts the
    // calibration, because the reference may return at another frequency.
    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl           <= 4'b0101;
            band_value     <= 3'd3;
            restart_toggle <= 1'b0;
            scratch        <= 8'h00;
            idle_count     <= '0;
            clk_stopped    <= 1'b0;
            stop_seen      <= 1'b0;
        end else begin
            if (status_update) begin
                idle_count  <= '0;
                clk_stopped <= 1'b0;
                if (clk_stopped)
                    restart_toggle <= ~restart_toggle;
            end else if (idle_count != 7'(STOP_CYCLES)) begin
                idle_count <= idle_count + 7'd1;
            end else begin
                clk_stopped <= 1'b1;
                stop_seen   <= 1'b1;
            end

            if (cfg_we) begin
                case (cfg_addr)
                    A_CTRL:    ctrl       <= cfg_wdata[3:0];
                    A_BAND:    band_value <= cfg_wdata[2:0];
                    A_CMD:     if (cfg_wdata[0]) restart_toggle <= ~restart_toggle;
                    A_STATUS:  if (cfg_wdata[5]) stop_seen <= 1'b0;
                    A_SCRATCH: scratch    <= cfg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // ---------------- reads ----------------
    always_ff @(posedge cfg_clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_rdata <= 8'h00;
        end else begin
            case (cfg_addr)
                A_CTRL:     cfg_rdata <= {4'h0, ctrl};
                A_BAND:     cfg_rdata <= {5'h00, band_value};
                A_CMD:      cfg_rdata <= 8'h00;
                A_STATUS:   cfg_rdata <= {2'b00, stop_seen, clk_stopped, status[3:0]};
                A_BANDSTAT: cfg_rdata <= {status[10:7], 1'b0, status[6:4]};
                A_EVENTS:   cfg_rdata <= {2'b00, status[16:15], status[14:11]};
                A_VERSION:  cfg_rdata <= VERSION;
                A_SCRATCH:  cfg_rdata <= scratch;
                default:    cfg_rdata <= 8'h00;
            endcase
        end
    end

endmodule
