// Start-up, calibration, band table, lock detection and registers of the TOKLA PLL.
module pll_control (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_div,
    input  logic       amp_ok,
    input  logic       phase_ok,
    input  logic       vctrl_low,
    input  logic       vctrl_high,
    input  logic       vreg_ok,
    input  logic [4:0] channel,
    input  logic       reg_write,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       fast_start,
    output logic       preset,
    output logic [3:0] band,
    output logic [3:0] trim,
    output logic [2:0] swallow,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

`include "pll_control_params.svh"

  localparam int CHANNEL_FIRST = 16;
  localparam int CHANNELS = 5;
  localparam int BANDS = 16;
  localparam int START_LONGEST = FAST_START_CYCLES + VREG_TIMEOUT_CYCLES + IB_OSC_SETTLE_CYCLES;
  localparam int COUNT_LONGEST = BAND_COUNT_CYCLES > TRIM_STEP_CYCLES ? BAND_COUNT_CYCLES : TRIM_STEP_CYCLES;
  localparam int STEP_BITS = $clog2((START_LONGEST > COUNT_LONGEST ? START_LONGEST : COUNT_LONGEST) + 1);
  localparam int SETTLE_BITS = $clog2(IB_OSC_SETTLE_CYCLES + 1);
  localparam int RELEASE_BITS = $clog2(LOCK_TIMEOUT_CYCLES + 2);
  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_CYCLES + 1);
  localparam int WINDOWS_BITS = $clog2(LOCK_WINDOWS + 1);
  localparam int PHASE_BITS = $clog2(PHASE_OK_CYCLES + 1);
  localparam int HOLD_BITS = $clog2(SHIFT_HOLD_CYCLES + 1);
  localparam int AMP_BITS = $clog2(TRIM_STEP_CYCLES + 1);
  localparam int ARM_CYCLES = SYNC_STAGES + CHANNEL_STABLE_CYCLES;

  // REGISTER MAP
  localparam logic [3:0] ADDR_CHANNEL = 4'h0;
  localparam logic [3:0] ADDR_CONTROL = 4'h1;
  localparam logic [3:0] ADDR_STATUS = 4'h2;
  localparam logic [3:0] ADDR_BAND = 4'h3;
  localparam logic [3:0] ADDR_TRIM = 4'h4;
  localparam logic [3:0] ADDR_MANUAL_BAND = 4'h5;
  localparam logic [3:0] ADDR_MANUAL_TRIM = 4'h6;
  localparam logic [3:0] ADDR_COUNT = 4'h7;
  localparam logic [3:0] ADDR_TABLE = 4'h8;  // 0x8 to 0xc, channels 16 to 20

  typedef enum logic [3:0] {
    START,
    BYPASS_OFF,
    TRIM_STEP,
    SEARCH_PICK,
    SEARCH_SCAN,
    SEARCH_STEP,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    HOP,
    PRESET_HOLD,
    TRACK,
    PARK,
    FAIL
  } state_t;

  function automatic logic channel_valid(input logic [4:0] word);
    return word >= 5'(CHANNEL_FIRST) && word < 5'(CHANNEL_FIRST + CHANNELS);
  endfunction

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [8:0] distance(input logic [7:0] a, input logic [7:0] b);
    return a > b ? 9'(a - b) : 9'(b - a);
  endfunction

  function automatic logic [3:0] shifted(input logic [3:0] code, input logic up, input logic down);
    if (up && code != 4'd15) return code + 4'd1;
    if (down && code != 4'd0) return code - 4'd1;
    return code;
  endfunction

  // RESET SYNCHRONISERS
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] div_reset_sync;
  logic div_reset_n;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_reset_n = div_reset_sync[1];

  // DIVIDER EDGE COUNTER
  logic [7:0] div_binary;
  logic [7:0] div_binary_next;
  logic [7:0] div_gray;

  assign div_binary_next = div_binary + 8'd1;

  always_ff @(posedge clk_div or negedge div_reset_n)
    if (!div_reset_n) begin
      div_binary <= '0;
      div_gray <= '0;
    end else begin
      div_binary <= div_binary_next;
      div_gray <= div_binary_next ^ (div_binary_next >> 1);
    end

  // The Gray count is sampled on the falling edge of clk_ref, half a period away from the
  // edges that the PFD compares, so a locked loop never samples the counter in transition.
  logic [7:0] gray_sample;
  logic [7:0] gray_sync;
  logic [7:0] div_edges;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) gray_sample <= '0;
    else gray_sample <= div_gray;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      gray_sync <= '0;
      div_edges <= '0;
    end else begin
      gray_sync <= gray_sample;
      div_edges <= gray_to_binary(gray_sync);
    end

  // FLAG SYNCHRONISERS
  logic [4:0] flag_sync [SYNC_STAGES];
  logic amp_ok_s, phase_ok_s, vctrl_low_s, vctrl_high_s, vreg_ok_s;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < SYNC_STAGES; i++) flag_sync[i] <= '0;
    end else begin
      flag_sync[0] <= {amp_ok, phase_ok, vctrl_low, vctrl_high, vreg_ok};
      for (int i = 1; i < SYNC_STAGES; i++) flag_sync[i] <= flag_sync[i-1];
    end

  assign {amp_ok_s, phase_ok_s, vctrl_low_s, vctrl_high_s, vreg_ok_s} = flag_sync[SYNC_STAGES-1];

  // CHANNEL INPUT
  // A word is taken once its synchronised value has held for CHANNEL_STABLE_CYCLES samples and
  // differs from the last word taken from the port, so a static port never undoes a register write.
  logic [4:0] channel_sync [SYNC_STAGES];
  logic [4:0] channel_seen [CHANNEL_STABLE_CYCLES];
  logic [4:0] channel_word;
  logic [4:0] channel_taken;
  logic [2:0] channel_arm;
  logic channel_fresh;
  logic channel_steady;
  logic port_request;

  assign channel_word = channel_sync[SYNC_STAGES-1];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      for (int i = 0; i < SYNC_STAGES; i++) channel_sync[i] <= '0;
      for (int i = 0; i < CHANNEL_STABLE_CYCLES; i++) channel_seen[i] <= '0;
      channel_arm <= '0;
      channel_taken <= '0;
      channel_fresh <= 1'b1;
    end else begin
      channel_sync[0] <= channel;
      for (int i = 1; i < SYNC_STAGES; i++) channel_sync[i] <= channel_sync[i-1];
      channel_seen[0] <= channel_word;
      for (int i = 1; i < CHANNEL_STABLE_CYCLES; i++) channel_seen[i] <= channel_seen[i-1];
      if (channel_arm != 3'(ARM_CYCLES)) channel_arm <= channel_arm + 3'd1;
      if (port_request) begin
        channel_taken <= channel_word;
        channel_fresh <= 1'b0;
      end
    end

  always_comb begin
    channel_steady = channel_arm == 3'(ARM_CYCLES);
    for (int i = 0; i < CHANNEL_STABLE_CYCLES; i++)
      if (channel_seen[i] != channel_word) channel_steady = 1'b0;
  end

  assign port_request = channel_steady && (channel_fresh || channel_word != channel_taken);

  // A register write wins over a port change in the same cycle
  logic write_channel;
  logic request;
  logic [4:0] request_word;
  logic [2:0] request_index;

  assign write_channel = reg_write && reg_addr == ADDR_CHANNEL;
  assign request = write_channel || port_request;
  assign request_word = write_channel ? reg_wdata[4:0] : channel_word;
  assign request_index = 3'(request_word - 5'(CHANNEL_FIRST));

  // STATE
  state_t state;
  logic [STEP_BITS-1:0] step_count;
  logic [SETTLE_BITS-1:0] settle_count;  // cycles since vreg_ok was seen, up to IB_OSC_SETTLE_CYCLES
  logic [2:0] active;  // channel in use, N - 16
  logic hop_pending;
  logic manual;
  logic manual_active;
  logic recalibrate;
  logic [3:0] manual_band;
  logic [3:0] manual_trim;
  logic bad_channel;
  logic global_fail;
  logic preset_request;  // preset as the sequencer decides it, one half period ahead of the port

  logic [1:0] trim_bit;
  logic [3:0] trim_failing;  // highest code seen without amp_ok, after the search the lowest passing code less one
  logic [3:0] trim_lowest;   // lowest code with amp_ok, at the last trim step
  logic [5:0] trim_raised;
  logic [3:0] trim_kept;

  logic [BANDS-1:0] count_valid;
  logic [7:0] counts [BANDS];
  logic [7:0] count_start;
  logic [7:0] last_count;
  logic [CHANNELS-1:0] search_mask;
  logic [2:0] searching;
  logic [4:0] lower;  // band + 1 of the highest band counted at or above target, 0 for none
  logic [4:0] upper;  // band + 1 of the lowest band counted below target, 17 for none
  logic [3:0] table_band [CHANNELS];
  logic [CHANNELS-1:0] table_valid;
  logic [CHANNELS-1:0] table_failed;
  logic [CHANNELS-1:0] retried;  // searched again after a lock timeout, with no lock since

  logic [7:0] window_start;
  logic [WINDOW_BITS-1:0] window_age;
  logic [WINDOWS_BITS-1:0] exact_windows;
  logic [PHASE_BITS-1:0] phase_run;
  logic [RELEASE_BITS-1:0] since_release;
  logic [AMP_BITS-1:0] amp_wait;
  logic [HOLD_BITS-1:0] low_hold;
  logic [HOLD_BITS-1:0] high_hold;
  logic shift_up;    // codes up at the next hop, after a lock at vctrl_low
  logic shift_down;  // codes down at the next hop, after a lock at vctrl_high

  // BAND SEARCH ARITHMETIC
  logic [7:0] target;
  logic [7:0] band_count;
  logic [4:0] scan_lower;
  logic [4:0] scan_upper;
  logic [4:0] middle;
  logic [3:0] lower_band;
  logic [3:0] upper_band;
  logic [3:0] chosen;
  logic chosen_fails;

  assign target = 8'(2 * CHANNEL_FIRST) + 8'(2 * searching);
  assign band_count = div_edges - count_start;
  assign middle = (lower + upper) >> 1;
  assign lower_band = lower[3:0] - 4'd1;
  assign upper_band = upper[3:0] - 4'd1;

  // Bounds from the counts already taken, so no band is counted twice in one search
  always_comb begin
    scan_lower = 5'd0;
    scan_upper = 5'd17;
    for (int b = 0; b < BANDS; b++)
      if (count_valid[b]) begin
        if (counts[b] >= target) begin
          if (5'(b + 1) > scan_lower) scan_lower = 5'(b + 1);
        end else if (5'(b + 1) < scan_upper) scan_upper = 5'(b + 1);
      end
  end

  // Nearest of the two bands around the target, or the end band when the target lies outside
  always_comb begin
    if (lower == 5'd0) chosen = upper_band;
    else if (upper == 5'd17) chosen = lower_band;
    else if (distance(counts[lower_band], target) <= distance(counts[upper_band], target)) chosen = lower_band;
    else chosen = upper_band;
    chosen_fails = 15'(distance(counts[chosen], target)) * 15'd64 > 15'(target) * 15'(FINE_RANGE_PER_64);
  end

  // TRIM ARITHMETIC
  // trim_lowest wraps to 0 only when code 15 fails, which ends in FAIL and keeps no code. The sum is taken
  // on 6 bits and capped at 15, so the headroom cannot wrap the kept code.
  assign trim_lowest = (amp_ok_s ? trim_failing : trim) + 4'd1;
  assign trim_raised = 6'(trim_lowest) + 6'(TRIM_HEADROOM);
  assign trim_kept = trim_raised > 6'd15 ? 4'd15 : trim_raised[3:0];

  // LOCK ARITHMETIC
  logic [7:0] window_count;
  logic window_done;
  logic window_exact;
  logic [WINDOWS_BITS-1:0] exact_next;
  logic [PHASE_BITS-1:0] phase_next;
  logic locking;
  logic slip;
  logic timeout;

  assign window_count = div_edges - window_start;
  assign window_done = window_age == WINDOW_BITS'(LOCK_WINDOW_CYCLES);
  assign window_exact = window_count == 8'(LOCK_WINDOW_CYCLES);

  always_comb begin
    exact_next = exact_windows;
    if (window_done) begin
      if (!window_exact) exact_next = '0;
      else if (exact_windows != WINDOWS_BITS'(LOCK_WINDOWS)) exact_next = exact_windows + 1'b1;
    end
    phase_next = '0;
    if (phase_ok_s) phase_next = phase_run == PHASE_BITS'(PHASE_OK_CYCLES) ? phase_run : phase_run + 1'b1;
  end

  assign locking = state == TRACK && !lock && !cal_fail && exact_next == WINDOWS_BITS'(LOCK_WINDOWS)
                   && phase_next == PHASE_BITS'(PHASE_OK_CYCLES);
  assign slip = state == TRACK && lock && window_done && !window_exact;
  assign timeout = state == TRACK && !lock && !manual_active && since_release == RELEASE_BITS'(LOCK_TIMEOUT_CYCLES);

  // MODE CHANGES
  logic settled_state;
  logic enter_manual;
  logic leave_manual;
  logic research;
  logic give_up;

  assign settled_state = state == HOP || state == PRESET_HOLD || state == TRACK || state == PARK;
  assign enter_manual = settled_state && manual && !manual_active;
  assign leave_manual = settled_state && !manual && manual_active;
  assign give_up = timeout && retried[active];
  assign research = (slip && !manual_active) || (timeout && !retried[active]) || leave_manual;

  // SEQUENCER
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      step_count <= '0;
      settle_count <= '0;
      active <= '0;
      hop_pending <= 1'b0;
      manual <= 1'b0;
      manual_active <= 1'b0;
      recalibrate <= 1'b0;
      manual_band <= 4'(TRIM_BAND);
      manual_trim <= 4'(TRIM_RESET);
      bad_channel <= 1'b0;
      global_fail <= 1'b0;
      enable <= 1'b0;
      fast_start <= 1'b0;
      preset_request <= 1'b1;
      band <= 4'(TRIM_BAND);
      trim <= 4'(TRIM_RESET);
      swallow <= '0;
      lock <= 1'b0;
      lol <= 1'b0;
      trim_bit <= '0;
      trim_failing <= '0;
      count_valid <= '0;
      for (int b = 0; b < BANDS; b++) counts[b] <= '0;
      count_start <= '0;
      last_count <= '0;
      search_mask <= '0;
      searching <= '0;
      lower <= '0;
      upper <= '0;
      for (int c = 0; c < CHANNELS; c++) table_band[c] <= 4'(TRIM_BAND);
      table_valid <= '0;
      table_failed <= '0;
      retried <= '0;
      window_start <= '0;
      window_age <= '0;
      exact_windows <= '0;
      phase_run <= '0;
      since_release <= '0;
      amp_wait <= '0;
      low_hold <= '0;
      high_hold <= '0;
      shift_up <= 1'b0;
      shift_down <= 1'b0;
    end else begin

      // Register writes, then channel requests, so that a new bad word wins over its clear
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            manual <= reg_wdata[0];
            if (reg_wdata[1]) recalibrate <= 1'b1;
          end
          ADDR_STATUS: begin
            if (reg_wdata[1]) lol <= 1'b0;
            if (reg_wdata[3]) bad_channel <= 1'b0;
          end
          ADDR_MANUAL_BAND: manual_band <= reg_wdata[3:0];
          ADDR_MANUAL_TRIM: manual_trim <= reg_wdata[3:0];
          default: ;
        endcase
      end
      if (request) begin
        if (!channel_valid(request_word)) bad_channel <= 1'b1;
        else if (request_index != active) begin
          active <= request_index;
          hop_pending <= 1'b1;
        end
      end

      step_count <= step_count + 1'b1;

      case (state)

        // START-UP
        // fast_start also bypasses the filter on the tail gate line, whose time constant is far longer than a
        // cold start. It is held until ib_osc has settled after vreg_ok and dropped one edge before the trim,
        // so the trim and the band counts see the filtered current that the loop will run on.
        START: begin
          enable <= 1'b1;
          fast_start <= 1'b1;
          preset_request <= 1'b1;
          band <= 4'(TRIM_BAND);
          swallow <= '0;
          lock <= 1'b0;
          global_fail <= 1'b0;
          recalibrate <= 1'b0;
          manual_active <= 1'b0;
          retried <= '0;
          // vreg_ok seen this early means the regulator was already up (a recalibration), so ib_osc has settled
          if (vreg_ok_s && settle_count == '0 && step_count < STEP_BITS'(FAST_START_CYCLES))
            settle_count <= SETTLE_BITS'(IB_OSC_SETTLE_CYCLES);
          else if ((vreg_ok_s || settle_count != '0) && settle_count != SETTLE_BITS'(IB_OSC_SETTLE_CYCLES))
            settle_count <= settle_count + 1'b1;

          // step_count is 0 at the edge that raises enable
          if (settle_count == SETTLE_BITS'(IB_OSC_SETTLE_CYCLES) && step_count >= STEP_BITS'(FAST_START_CYCLES)) begin
            fast_start <= 1'b0;
            step_count <= '0;
            state <= BYPASS_OFF;
          end else if (!vreg_ok_s && settle_count == '0
                       && step_count == STEP_BITS'(FAST_START_CYCLES + VREG_TIMEOUT_CYCLES)) begin
            fast_start <= 1'b0;
            global_fail <= 1'b1;
            state <= FAIL;
          end
        end

        BYPASS_OFF: begin
          step_count <= '0;
          search_mask <= '1;
          if (manual) begin
            manual_active <= 1'b1;
            state <= HOP;
          end else begin
            trim <= 4'b1000;
            trim_bit <= 2'd3;
            trim_failing <= '0;
            state <= TRIM_STEP;
          end
        end

        // AMPLITUDE TRIM
        // Binary search for the highest code without amp_ok. Code 0 is taken to fail without a
        // step of its own, so that a code of 15 that fails can be told apart. The code kept lies
        // TRIM_HEADROOM above the lowest passing code, up to 15.
        TRIM_STEP: begin
          band <= 4'(TRIM_BAND);
          swallow <= '0;
          if (step_count == STEP_BITS'(TRIM_STEP_CYCLES - 1)) begin
            step_count <= '0;
            if (!amp_ok_s) trim_failing <= trim;
            if (trim_bit != 2'd0) begin
              trim <= (amp_ok_s ? trim_failing : trim) | (4'd1 << (trim_bit - 2'd1));
              trim_bit <= trim_bit - 2'd1;
            end else if (!amp_ok_s && trim == 4'd15) begin
              global_fail <= 1'b1;
              state <= FAIL;
            end else begin
              trim <= trim_kept;
              count_valid <= '0;
              shift_up <= 1'b0;
              shift_down <= 1'b0;
              state <= SEARCH_PICK;
            end
          end
        end

        // BAND SEARCH
        SEARCH_PICK:
          if (search_mask == '0) state <= HOP;
          else begin
            for (int c = CHANNELS - 1; c >= 0; c--)
              if (search_mask[c]) searching <= 3'(c);
            state <= SEARCH_SCAN;
          end

        SEARCH_SCAN: begin
          lower <= scan_lower;
          upper <= scan_upper;
          state <= SEARCH_STEP;
        end

        SEARCH_STEP:
          if (upper > lower + 5'd1) begin
            band <= middle[3:0] - 4'd1;
            step_count <= '0;
            state <= SEARCH_SETTLE;
          end else begin
            table_band[searching] <= chosen;
            table_valid[searching] <= 1'b1;
            table_failed[searching] <= chosen_fails;
            search_mask[searching] <= 1'b0;
            state <= SEARCH_PICK;
          end

        SEARCH_SETTLE:
          if (step_count == STEP_BITS'(BAND_SETTLE_CYCLES - 1)) begin
            count_start <= div_edges;
            step_count <= '0;
            state <= SEARCH_COUNT;
          end

        SEARCH_COUNT:
          if (step_count == STEP_BITS'(BAND_COUNT_CYCLES - 1)) begin
            counts[band] <= band_count;
            count_valid[band] <= 1'b1;
            last_count <= band_count;
            if (band_count >= target) lower <= 5'(band) + 5'd1;
            else upper <= 5'(band) + 5'd1;
            state <= SEARCH_STEP;
          end

        // HOP AND RELEASE
        HOP: begin
          lock <= 1'b0;
          preset_request <= 1'b1;
          hop_pending <= 1'b0;
          for (int c = 0; c < CHANNELS; c++) table_band[c] <= shifted(table_band[c], shift_up, shift_down);
          if (shift_up || shift_down) retried <= '0;
          shift_up <= 1'b0;
          shift_down <= 1'b0;
          step_count <= '0;
          state <= PRESET_HOLD;
        end

        PRESET_HOLD: begin
          swallow <= active;
          if (manual_active) begin
            band <= manual_band;
            trim <= manual_trim;
          end else band <= table_band[active];
          if (hop_pending) begin
            hop_pending <= 1'b0;
            step_count <= '0;
          end else if (!manual_active && table_failed[active]) state <= PARK;
          else if (step_count == STEP_BITS'(PRESET_CYCLES - 1)) begin
            preset_request <= 1'b0;
            window_start <= div_edges;
            window_age <= WINDOW_BITS'(1);
            exact_windows <= '0;
            phase_run <= '0;
            since_release <= RELEASE_BITS'(1);
            amp_wait <= '0;
            low_hold <= '0;
            high_hold <= '0;
            state <= TRACK;
          end
        end

        // LOCK DETECTION
        TRACK: begin
          if (manual_active) begin
            band <= manual_band;
            trim <= manual_trim;
          end
          if (since_release != '1) since_release <= since_release + 1'b1;
          exact_windows <= exact_next;
          phase_run <= phase_next;
          if (window_done) begin
            window_start <= div_edges;
            window_age <= WINDOW_BITS'(1);
          end else window_age <= window_age + 1'b1;
          if (locking) begin
            lock <= 1'b1;
            retried[active] <= 1'b0;
          end

          // A fall of amp_ok while locked raises trim a code at once and every trim step after
          if (lock && !manual_active && !amp_ok_s) begin
            if (amp_wait == '0) begin
              if (trim != 4'd15) trim <= trim + 4'd1;
              amp_wait <= AMP_BITS'(TRIM_STEP_CYCLES - 1);
            end else amp_wait <= amp_wait - 1'b1;
          end else amp_wait <= '0;

          // Drift marks for the next hop
          low_hold <= '0;
          high_hold <= '0;
          if (lock && !manual_active && vctrl_low_s) begin
            if (low_hold != HOLD_BITS'(SHIFT_HOLD_CYCLES)) low_hold <= low_hold + 1'b1;
            if (low_hold == HOLD_BITS'(SHIFT_HOLD_CYCLES - 1)) begin
              shift_up <= 1'b1;
              shift_down <= 1'b0;
            end
          end
          if (lock && !manual_active && vctrl_high_s) begin
            if (high_hold != HOLD_BITS'(SHIFT_HOLD_CYCLES)) high_hold <= high_hold + 1'b1;
            if (high_hold == HOLD_BITS'(SHIFT_HOLD_CYCLES - 1)) begin
              shift_down <= 1'b1;
              shift_up <= 1'b0;
            end
          end

          if (slip) begin
            lock <= 1'b0;
            lol <= 1'b1;
            exact_windows <= '0;
          end else if (hop_pending) state <= HOP;
        end

        PARK: begin
          preset_request <= 1'b1;
          lock <= 1'b0;
          if (hop_pending) state <= HOP;
        end

        FAIL: begin
          preset_request <= 1'b1;
          lock <= 1'b0;
        end

        default: state <= FAIL;
      endcase

      // Lock belongs to the channel that was locked, so it falls with the request. The state stays TRACK for
      // one more edge, so the old channel's windows and phase run are cleared too, or they would lock again.
      if (request && channel_valid(request_word) && request_index != active) begin
        lock <= 1'b0;
        exact_windows <= '0;
        phase_run <= '0;
      end

      // A new search repeats the trim first, because a trim made cold may not start the tank hot
      if (recalibrate && state != START) begin
        step_count <= '0;
        settle_count <= '0;
        lock <= 1'b0;
        state <= START;
      end else if (enter_manual) begin
        manual_active <= 1'b1;
        lock <= 1'b0;
        state <= HOP;
      end else if (give_up) begin
        table_failed[active] <= 1'b1;
        preset_request <= 1'b1;
        state <= PARK;
      end else if (research) begin
        if (leave_manual) retried <= '0;
        else if (timeout) retried[active] <= 1'b1;
        manual_active <= 1'b0;
        lock <= 1'b0;
        preset_request <= 1'b1;
        search_mask <= leave_manual ? '1 : CHANNELS'(1) << active;
        step_count <= '0;
        trim <= 4'b1000;
        trim_bit <= 2'd3;
        trim_failing <= '0;
        state <= TRIM_STEP;
      end
    end

  assign cal_fail = global_fail || (!manual_active && table_failed[active]
                                    && (state == PRESET_HOLD || state == TRACK || state == PARK));

  // PRESET OUTPUT
  // preset rises and falls on the falling edge of clk_ref, half a period from the edges that the PFD compares.
  // A release just after a rising edge would let a divider edge that lags by a few degrees reach the cleared
  // detector first and start the loop in the 330-degree branch.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) preset <= 1'b1;
    else preset <= preset_request;

  // READ-BACK
  logic busy;
  logic [7:0] status;
  logic [2:0] table_index;

  assign busy = state == START || state == BYPASS_OFF || state == TRIM_STEP || state == SEARCH_PICK
                || state == SEARCH_SCAN || state == SEARCH_STEP || state == SEARCH_SETTLE || state == SEARCH_COUNT;
  assign status = {1'b0, manual_active, shift_up || shift_down, busy, bad_channel, cal_fail, lol, lock};
  assign table_index = 3'(reg_addr - ADDR_TABLE);

  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      ADDR_CHANNEL: reg_rdata = 8'(CHANNEL_FIRST) + 8'(active);
      ADDR_CONTROL: reg_rdata = {7'b0, manual};
      ADDR_STATUS: reg_rdata = status;
      ADDR_BAND: reg_rdata = {4'b0, band};
      ADDR_TRIM: reg_rdata = {4'b0, trim};
      ADDR_MANUAL_BAND: reg_rdata = {4'b0, manual_band};
      ADDR_MANUAL_TRIM: reg_rdata = {4'b0, manual_trim};
      ADDR_COUNT: reg_rdata = last_count;
      default:
        if (reg_addr >= ADDR_TABLE && reg_addr < ADDR_TABLE + 4'(CHANNELS))
          reg_rdata = {table_failed[table_index], table_valid[table_index], 2'b0, table_band[table_index]};
    endcase
  end

endmodule
