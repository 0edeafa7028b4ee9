// Step lengths with one line that is not a localparam
localparam int FAST_START_CYCLES = 25;
localparam int VREG_TIMEOUT_CYCLES = 200;
localparam int TRIM_STEP_CYCLES = 16
localparam int BAND_SETTLE_CYCLES = 8;
