// ------------------------------------------------------------------
// rxdll_lockdet.sv  Lock qualification, loss of lock, window flags
// ------------------------------------------------------------------
module rxdll_lockdet #(
    parameter int QUALIFY_CYCLES = 16,
    parameter int MISS_CYCLES    = 4,
    parameter int WINDOW_CYCLES  = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic acquire,       // before lock: qualify and watch the window
    input  logic watch,         // in lock: look for its loss
    input  logic inwin,
    input  logic below,
    input  logic above,
    output logic qualified,
    output logic lost,
    output logic window_below,
    output logic window_above
);

    logic [4:0] inwin_count;
    logic [2:0] miss_count;
    logic [3:0] below_count;
    logic [3:0] above_count;

    // ---------------- consecutive-cycle counters ----------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inwin_count <= '0;
            miss_count  <= '0;
            below_count <= '0;
            above_count <= '0;
        end else begin
            if (!acquire || !inwin)
                inwin_count <= '0;
            else if (inwin_count != 5'(QUALIFY_CYCLES))
                inwin_count <= inwin_count + 5'd1;

            if (!watch || inwin)
                miss_count <= '0;
            else if (miss_count != 3'(MISS_CYCLES))
                miss_count <= miss_count + 3'd1;

            if (!acquire || !below)
                below_count <= '0;
            else if (below_count != 4'(WINDOW_CYCLES))
                below_count <= below_count + 4'd1;

            if (!acquire || !above)
                above_count <= '0;
            else if (above_count != 4'(WINDOW_CYCLES))
                above_count <= above_count + 4'd1;
        end
    end

    // ---------------- events ----------------
    assign qualified    = acquire && inwin_count == 5'(QUALIFY_CYCLES);
    assign lost         = watch && (miss_count == 3'(MISS_CYCLES) || below || above);
    assign window_below = acquire && below_count == 4'(WINDOW_CYCLES);
    assign window_above = acquire && above_count == 4'(WINDOW_CYCLES);

endmodule
