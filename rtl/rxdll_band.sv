// ------------------------------------------------------------------
// rxdll_band.sv  Band register for search and window steps
// ------------------------------------------------------------------
// Band 0 is the fastest. A step down moves to a faster band, a step up
// to a slower one. A step past either end is reported and not taken.
module rxdll_band (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [2:0] load_value,
    input  logic       step_up,
    input  logic       step_down,
    output logic [2:0] band,
    output logic       at_slowest,
    output logic       at_fastest
);

    assign at_slowest = band == 3'd7;
    assign at_fastest = band == 3'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band <= 3'd0;
        else if (load)
            band <= load_value;
        else if (step_up && !at_slowest)
            band <= band + 3'd1;
        else if (step_down && !at_fastest)
            band <= band - 3'd1;
    end

endmodule
