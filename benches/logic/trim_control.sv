// pll_control from reset on channel 16, with amp_ok and vreg_ok from the transistor oscillator and regulator.
`timescale 1ns / 1ps

module trim_control (
    input  logic [2:0]  in,   // clk_ref amp_ok vreg_ok
    output logic [12:0] out   // fast_start trim[3:0] band[3:0] failing[3:0]
);
    logic clk_ref;
    logic rst_n = 1'b0;
    int unsigned edges = 0;

    logic [7:0] reg_rdata;
    logic enable, fast_start, preset, lock, lol, cal_fail;
    logic [3:0] band, trim;
    logic [2:0] swallow;

    assign clk_ref = in[2];

    // RESET
    // rst_n rises half a cycle after the first rising edge, so enable rises at the fourth
    always @(posedge clk_ref) edges <= edges + 1;

    always @(negedge clk_ref) rst_n <= edges >= 1;

    pll_control control (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .clk_div(1'b0),
        .amp_ok(in[1]),
        .phase_ok(1'b0),
        .vctrl_low(1'b0),
        .vctrl_high(1'b0),
        .vreg_ok(in[0]),
        .channel(5'd16),
        .reg_write(1'b0),
        .reg_addr(4'h0),
        .reg_wdata(8'h00),
        .reg_rdata(reg_rdata),
        .enable(enable),
        .fast_start(fast_start),
        .preset(preset),
        .band(band),
        .trim(trim),
        .swallow(swallow),
        .lock(lock),
        .lol(lol),
        .cal_fail(cal_fail)
    );

    // The search's highest failing code, for the figures
    assign out = {fast_start, trim, band, control.trim_failing};
endmodule
