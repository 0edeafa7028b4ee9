// pll_control in manual mode for the settling run, with the band and trim that the bench found.
`timescale 1ns / 1ps

module manual_control #(
    parameter int BAND = 8,
    parameter int TRIM = 15,
    parameter int CHANNEL = 20
) (
    input  logic [4:0] in,   // clk_ref clk_div phase_ok vctrl_low vctrl_high
    output logic [5:0] out   // preset_b lock band[3:0]
);
    localparam logic [3:0] ADDR_CONTROL = 4'h1;
    localparam logic [3:0] ADDR_MANUAL_BAND = 4'h5;
    localparam logic [3:0] ADDR_MANUAL_TRIM = 4'h6;

    logic clk_ref;
    logic rst_n = 1'b0;
    logic reg_write = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    int unsigned edges = 0;

    logic preset, lock;
    logic [3:0] band;
    logic [7:0] reg_rdata;
    logic enable, fast_start, lol, cal_fail;
    logic [3:0] trim;
    logic [2:0] swallow;

    assign clk_ref = in[4];

    // RESET AND REGISTER WRITES
    // rst_n rises after the first rising edge, and the writes are driven half a cycle after edges 3 to 5, so that
    // they are taken from the third edge after the internal reset on.
    always @(posedge clk_ref) edges <= edges + 1;

    always @(negedge clk_ref) begin
        rst_n <= edges >= 1;
        reg_write <= 1'b0;
        case (edges)
            3: begin reg_write <= 1'b1; reg_addr <= ADDR_MANUAL_BAND; reg_wdata <= 8'(BAND); end
            4: begin reg_write <= 1'b1; reg_addr <= ADDR_MANUAL_TRIM; reg_wdata <= 8'(TRIM); end
            5: begin reg_write <= 1'b1; reg_addr <= ADDR_CONTROL; reg_wdata <= 8'h01; end
            default: ;
        endcase
    end

    pll_control control (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .clk_div(in[3]),
        .amp_ok(1'b1),  // the oscillator and regulator are behavioural or absent here
        .phase_ok(in[2]),
        .vctrl_low(in[1]),
        .vctrl_high(in[0]),
        .vreg_ok(1'b1),
        .channel(5'(CHANNEL)),
        .reg_write(reg_write),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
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

    assign out = {~preset, lock, band};
endmodule
