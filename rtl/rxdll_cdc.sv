// ------------------------------------------------------------------
// rxdll_cdc.sv  Word crossing by toggle handshake
// ------------------------------------------------------------------
// The source reloads its holding register only after the destination
// has acknowledged the previous word, so the holding register is
// stable whenever the destination copies it. src_load marks the source
// cycle whose src_data is taken into the holding register. Every
// completed transfer pulses dst_update, which doubles as a heartbeat of
// the source clock.
module rxdll_cdc #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] INIT  = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_load,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_update
);

    logic             request;
    logic             acknowledge;
    logic             request_seen;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] hold;

    // ---------------- source side ----------------
    rxdll_sync u_ack_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    assign src_load = acknowledge_seen == request;

    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            request <= 1'b0;
            hold    <= INIT;
        end else if (src_load) begin
            hold    <= src_data;
            request <= ~request;
        end
    end

    // ---------------- destination side ----------------
    rxdll_sync u_req_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            acknowledge <= 1'b0;
            dst_data    <= INIT;
            dst_update  <= 1'b0;
        end else begin
            dst_update <= 1'b0;
            if (request_seen != acknowledge) begin
                dst_data    <= hold;
                acknowledge <= request_seen;
                dst_update  <= 1'b1;
            end
        end
    end

endmodule
