// Stand-in for pll_control in the settling run: holds preset for a fixed count of reference cycles, then releases it.
`timescale 1ns / 1ps

module release_only #(
    parameter int PRESET_CYCLES = 8,
    parameter int BAND = 8
) (
    input  logic [4:0] in,   // clk_ref clk_div phase_ok vctrl_low vctrl_high
    output logic [5:0] out   // preset_b lock band[3:0]
);
    logic clk_ref;
    logic preset = 1'b1;
    int unsigned cycles = 0;

    assign clk_ref = in[4];

    always_ff @(posedge clk_ref) begin
        if (cycles < PRESET_CYCLES) begin
            cycles <= cycles + 1;
        end else begin
            preset <= 1'b0;
        end
    end

    assign out = {~preset, 1'b0, 4'(BAND)};
endmodule
