// Step lengths of pll_control, in reference cycles unless named otherwise.
localparam int FAST_START_CYCLES = 25;
localparam int VREG_TIMEOUT_CYCLES = 200;
localparam int IB_OSC_SETTLE_CYCLES = 64;  // fast_start held after vreg_ok is seen, ib_osc within 0.1 % at slow with low passives
localparam int TRIM_STEP_CYCLES = 16;
localparam int BAND_SETTLE_CYCLES = 8;
localparam int BAND_COUNT_CYCLES = 32;
localparam int PRESET_CYCLES = 5;
localparam int LOCK_WINDOW_CYCLES = 16;
localparam int LOCK_WINDOWS = 4;
localparam int PHASE_OK_CYCLES = 32;
localparam int LOCK_TIMEOUT_CYCLES = 300;
localparam int SHIFT_HOLD_CYCLES = 64;
localparam int SYNC_STAGES = 2;
localparam int CHANNEL_STABLE_CYCLES = 2;
localparam int FINE_RANGE_PER_64 = 5;  // least fine range of the corner tables less one count
localparam int TRIM_BAND = 8;
localparam int TRIM_RESET = 15;
