// Reset test of pll_control: counts outputs that are unknown at any point after reset.
`timescale 1ns / 1ps

module reset_test;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic clk_div = 1'b0;
  logic divider_on = 1'b0;
  logic amp_ok = 1'b0;
  logic phase_ok = 1'b0;
  logic vctrl_low = 1'b0;
  logic vctrl_high = 1'b0;
  logic vreg_ok = 1'b0;
  logic [4:0] channel = 5'd18;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic enable, fast_start, preset, lock, lol, cal_fail;
  logic [3:0] band, trim;
  logic [2:0] swallow;

  pll_control dut (.*);

  always #10 clk_ref = ~clk_ref;
  always #9.4 if (divider_on) clk_div = ~clk_div;

  // OUTPUT CHECKS
  localparam int OUTPUTS = 10;
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;
  int reset_mismatches = 0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(reg_rdata), $isunknown(enable), $isunknown(fast_start), $isunknown(preset),
           $isunknown(band), $isunknown(trim), $isunknown(swallow), $isunknown(lock), $isunknown(lol),
           $isunknown(cal_fail)};
    if (now & ~unknown) $display("unknown output at %0t ns: mask %b", $time, now);
    unknown |= now;
    checks++;
  endtask

  // Reset values that the analog side relies on before the first clock
  task automatic check_reset_values();
    if (enable !== 1'b0 || fast_start !== 1'b0 || preset !== 1'b1 || band !== 4'd8 || trim !== 4'd15
        || lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0) begin
      $display("reset values: enable %b fast_start %b preset %b band %0d trim %0d lock %b lol %b cal_fail %b",
               enable, fast_start, preset, band, trim, lock, lol, cal_fail);
      reset_mismatches++;
    end
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #1;
    check_outputs();
    check_reset_values();

    // Reset held over clock edges with the divider stopped
    repeat (4) begin
      @(negedge clk_ref);
      check_outputs();
      check_reset_values();
    end
    rst_n = 1'b1;

    // Run on, with every register address read and the flags toggled
    for (int cycle = 0; cycle < 600; cycle++) begin
      @(negedge clk_ref);
      reg_addr = 4'(cycle);
      if (cycle == 40) divider_on = 1'b1;
      if (cycle == 150) vreg_ok = 1'b1;
      amp_ok = cycle[3];
      phase_ok = cycle[2];
      #1;
      check_outputs();
    end

    // Reset again while everything runs
    rst_n = 1'b0;
    #1;
    check_outputs();
    check_reset_values();

    $display("checks = %0d", checks);
    $display("reset_mismatches = %0d", reset_mismatches);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
