// ------------------------------------------------------------------
// rxdll_harmdet.sv  Harmonic-lock pattern detector
// ------------------------------------------------------------------
module rxdll_harmdet #(
    parameter int HOLD_CYCLES = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic harm,
    output logic harmonic
);

    logic [3:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (!enable || !harm)
            count <= '0;
        else if (count != 4'(HOLD_CYCLES))
            count <= count + 4'd1;
    end

    assign harmonic = enable && count == 4'(HOLD_CYCLES);

endmodule
