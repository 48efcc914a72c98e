// lenvern loop logic
//
// The sequencer starts at the shortest loop delay, coarse code 0 and fine code
// 3, waits two cycles and steps the coarse code up once a cycle on decisions
// that are one cycle old. At the first early-to-late turn it goes on stepping
// to measure the late half period that follows, fails if that exceeds
// HALF_PERIOD_LIMIT codes, and otherwise backs off to the last early code
// before the turn with the fine code in the middle of its range. A Gray-coded
// fine counter then moves one fine code every third cycle, on the second
// decision after each change, carries into the coarse code by ten fine codes
// at either end, and freezes both codes once three successive decisions
// alternate, or once four run U U D D or D D U U. After lock the monitor
// calibrates a copy of the fine cell against the loop's last pair of codes,
// then reads the locked error through five taps of the copy and raises lol at
// a reading of two steps either way.
//
// | Addr | Register        | Bits                                                              |
// |------|-----------------|-------------------------------------------------------------------|
// | 0    | control         | 0 enable (1), 1 relock, 2 monitor enable (1), 3 preset load,      |
// |      |                 | 7:4 window code n (8), W = 2^n decisions a tap, clamped to 1..8   |
// | 1    | status          | 0 locked, 1 fail, 2 lol, 3 reading valid, 6:4 state (state_t),    |
// |      |                 | 7 monitor halted                                                  |
// | 2    | coarse code     | 0 to COARSE_STAGES-1, read only                                   |
// | 3    | fine code       | 3 to 15 in the loop, read only                                    |
// | 4    | monitor reading | R in 1/32 fine step, two's complement, positive late, read only   |
// | 5    | preset coarse   | stored clamped to the top code (PRESET_COARSE_RESET)              |
// | 6    | preset fine     | stored clamped to 3 to 15 (PRESET_FINE_RESET)                     |
// | 7    | monitor gap     | idle windows between readings, stored as 7 or more (7)            |
//
// Reset values are in parentheses and other fields reset to 0. Relock and
// preset load are actions and read back as 0. Reading valid means a reading
// has completed since the last lock.
//
// The loop's last three decisions alternate between L (early) and L + 1
// (late), and it freezes at F, which is L after an early last decision and
// L + 1 after a late one. The detector holds its last decision for skews inside
// its resolution window, so a code inside the window reads early when reached
// from below and late from above, and the dither becomes U U D D over three
// codes. That cycle locks at its middle code F, where its fourth decision
// falls, with L = F after an early fourth decision and L = F - 1 after a late
// one, as for three alternating decisions. Monitor codes are fine codes of the copy at F's
// coarse code, 0 to 18. A pair that straddled a carry is still L and L + 1 in
// these codes, since every fine step, carry included, is one code.
//
// Calibration starts the copy at L and takes W decisions a code, early on a
// majority (a tie is early at L and below, late above). It walks the code up
// while early or down while late, and the first turn gives G, the copy's last
// early code. A reading counts W decisions at each tap F + (G - L) + k,
// k = -2..2, and reports R = 2.5 - N_early / W truncated toward zero, so lol
// is raised exactly when the register reads 64 or more in magnitude. Each
// calibration code is held for two cycles more than its W counted ones, so
// that every verdict uses registered counts only.
//
// Copy codes are never wrapped. A calibration that would step past code 0 or
// 18, or whose taps would leave 0 to 18, halts the monitor with mon_en low and
// status bit 7 set until locked or monitor enable falls.
//
// mon_en rises one cycle after locked, and the decisions on its first two
// cycles are dropped. A window is those two cycles plus five taps of W cycles.
// Calibration runs straight into the first reading, and every reading is
// followed by two evaluation cycles and then gap idle windows. The window code
// is taken at the start of calibration and at each evaluation.

`timescale 1ns/1ps

module lenvern_logic #(
    parameter int COARSE_STAGES       = 26,
    parameter int EARLY_RUN_LIMIT     = 14,
    parameter int HALF_PERIOD_LIMIT   = 10,
    parameter int DRAIN_CYCLES        = 4,
    parameter int PRESET_COARSE_RESET = 0,
    parameter int PRESET_FINE_RESET   = 9
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     early,
    input  logic                     mon_early,
    input  logic [2:0]               reg_addr,
    input  logic [7:0]               reg_wdata,
    input  logic                     reg_we,
    output logic [7:0]               reg_rdata,
    output logic                     locked,
    output logic                     fail,
    output logic                     lol,
    output logic [COARSE_STAGES-1:0] coarse_sel,
    output logic [4:0]               fine_swa,
    output logic [5:0]               fine_swb,
    output logic [4:0]               mon_swa,
    output logic [5:0]               mon_swb,
    output logic                     mon_en
);

  localparam int CW = $clog2(COARSE_STAGES);
  localparam logic [CW-1:0] COARSE_TOP = CW'(COARSE_STAGES - 1);

  // fine loop range, as index 0..12 over codes 3..15
  localparam logic [4:0] FINE_LOW   = 5'd3;
  localparam logic [4:0] FINE_HIGH  = 5'd15;
  localparam logic [3:0] INDEX_TOP  = 4'(FINE_HIGH - FINE_LOW);
  localparam logic [3:0] INDEX_MID  = 4'd6;
  localparam logic [3:0] INDEX_LOW  = 4'd0;
  localparam logic [3:0] CARRY      = 4'd10;

  // copy codes
  localparam logic [4:0] COPY_TOP   = 5'd18;

  localparam logic [3:0] WINDOW_LOW  = 4'd1;
  localparam logic [3:0] WINDOW_HIGH = 4'd8;
  localparam logic [7:0] GAP_LOW     = 8'd7;

  localparam int RUN_WIDTH  = $clog2(EARLY_RUN_LIMIT + 1);
  localparam int HOLD_WIDTH = $clog2(DRAIN_CYCLES + 2);
  // the cycle in which locked falls is the first drain cycle
  localparam logic [HOLD_WIDTH-1:0] HOLD_LOAD = HOLD_WIDTH'(DRAIN_CYCLES > 0 ? DRAIN_CYCLES - 1 : 0);

  // preset reset values, clamped as a write would be
  localparam int PRESET_COARSE_CLAMPED = PRESET_COARSE_RESET < 0 ? 0 :
                                         PRESET_COARSE_RESET > COARSE_STAGES - 1 ? COARSE_STAGES - 1 :
                                         PRESET_COARSE_RESET;
  localparam int PRESET_FINE_CLAMPED   = PRESET_FINE_RESET < 3 ? 3 :
                                         PRESET_FINE_RESET > 15 ? 15 : PRESET_FINE_RESET;
  localparam logic [CW-1:0] PRESET_COARSE_INIT = CW'(PRESET_COARSE_CLAMPED);
  localparam logic [3:0]    PRESET_INDEX_INIT  = 4'(PRESET_FINE_CLAMPED - 3);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    START  = 3'd1,
    WAIT   = 3'd2,
    SEARCH = 3'd3,
    TRACK  = 3'd4,
    LOCKED = 3'd5,
    FAIL   = 3'd6,
    PRESET = 3'd7
  } state_t;

  // A window is two skipped cycles (SKIP) and five taps of W cycles (COUNT),
  // with the copy on for a reading and off for an idle window. Every verdict
  // waits a cycle for the last decision to reach the balance register.
  typedef enum logic [2:0] {
    MONITOR_OFF     = 3'd0,
    CALIBRATE_SKIP  = 3'd1,
    CALIBRATE_COUNT = 3'd2,
    CALIBRATE_TURN  = 3'd3,
    WINDOW_SKIP     = 3'd4,
    WINDOW_COUNT    = 3'd5,
    EVALUATE        = 3'd6,
    HALTED          = 3'd7
  } monitor_t;

  // fine code to chain crossings, code = 2b + 5c - 4
  function automatic logic [5:0] fine_crossings(input logic [4:0] code);
    logic [2:0] b, c;
    case (code)
      5'd0:    begin b = 3'd2; c = 3'd0; end
      5'd1:    begin b = 3'd0; c = 3'd1; end
      5'd2:    begin b = 3'd3; c = 3'd0; end
      5'd3:    begin b = 3'd1; c = 3'd1; end
      5'd4:    begin b = 3'd4; c = 3'd0; end
      5'd5:    begin b = 3'd2; c = 3'd1; end
      5'd6:    begin b = 3'd0; c = 3'd2; end
      5'd7:    begin b = 3'd3; c = 3'd1; end
      5'd8:    begin b = 3'd1; c = 3'd2; end
      5'd9:    begin b = 3'd4; c = 3'd1; end
      5'd10:   begin b = 3'd2; c = 3'd2; end
      5'd11:   begin b = 3'd0; c = 3'd3; end
      5'd12:   begin b = 3'd3; c = 3'd2; end
      5'd13:   begin b = 3'd1; c = 3'd3; end
      5'd14:   begin b = 3'd4; c = 3'd2; end
      5'd15:   begin b = 3'd2; c = 3'd3; end
      5'd16:   begin b = 3'd0; c = 3'd4; end
      5'd17:   begin b = 3'd3; c = 3'd3; end
      default: begin b = 3'd1; c = 3'd4; end
    endcase
    return {b, c};
  endfunction

  // swb one-hot at position b + c (bit 0 is position 1), swa one-hot at c
  function automatic logic [10:0] switches_of(input logic [4:0] code);
    logic [5:0] bc;
    bc = fine_crossings(code);
    return {6'b000001 << (bc[5:3] + bc[2:0] - 3'd1), 5'b00001 << bc[2:0]};
  endfunction

  function automatic logic [3:0] gray_of(input logic [3:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [3:0] binary_of(input logic [3:0] gray);
    logic [3:0] binary;
    binary[3] = gray[3];
    for (int i = 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_n_int;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_n_int = rst_sync[1];

  // decision inputs
  // Both come from bbpd capture flops launched half a reference period before
  // this edge, so nothing may sit in front of these flops.
  logic early_q;
  logic mon_early_q;

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      early_q     <= 1'b0;
      mon_early_q <= 1'b0;
    end else begin
      early_q     <= early;
      mon_early_q <= mon_early;
    end

  // registers
  logic          enable, mon_enable;
  logic [3:0]    window_code;
  logic [7:0]    gap;
  logic [CW-1:0] preset_coarse;
  logic [3:0]    preset_fine_index;
  logic          control_write, relock_request, preset_request;

  assign control_write  = reg_we && reg_addr == 3'd0;
  assign relock_request = control_write && reg_wdata[1];
  assign preset_request = control_write && reg_wdata[3];

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      enable            <= 1'b1;
      mon_enable        <= 1'b1;
      window_code       <= WINDOW_HIGH;
      gap               <= GAP_LOW;
      preset_coarse     <= PRESET_COARSE_INIT;
      preset_fine_index <= PRESET_INDEX_INIT;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: begin
          enable      <= reg_wdata[0];
          mon_enable  <= reg_wdata[2];
          window_code <= (reg_wdata[7:4] < WINDOW_LOW)  ? WINDOW_LOW  :
                         (reg_wdata[7:4] > WINDOW_HIGH) ? WINDOW_HIGH : reg_wdata[7:4];
        end
        3'd5: preset_coarse     <= (reg_wdata > 8'(COARSE_TOP)) ? COARSE_TOP : CW'(reg_wdata);
        3'd6: preset_fine_index <= (reg_wdata < 8'(FINE_LOW))  ? 4'd0 :
                                   (reg_wdata > 8'(FINE_HIGH)) ? INDEX_TOP :
                                   4'(reg_wdata - 8'(FINE_LOW));
        3'd7: gap <= (reg_wdata < GAP_LOW) ? GAP_LOW : reg_wdata;
        default: ;
      endcase
    end

  // loop state
  state_t                state, state_next;
  logic [CW-1:0]         coarse, coarse_next;
  logic [CW-1:0]         judged;
  logic [3:0]            fine_gray, fine_gray_next;
  logic                  wait_count, wait_count_next;
  logic                  prev_early, prev_early_next;
  logic [RUN_WIDTH-1:0]  early_run, early_run_next;
  logic                  measuring, measuring_next;
  logic [CW-1:0]         turn, turn_next;
  logic [CW-1:0]         late_run, late_run_next;
  logic [1:0]            pause, pause_next;
  logic                  last_up, last_up_next;
  logic                  before_up, before_up_next;
  logic                  third_up, third_up_next;
  logic [1:0]            decision_count, decision_count_next;
  logic [HOLD_WIDTH-1:0] hold, hold_next;
  logic                  lock_late, lock_late_next;
  logic [4:0]            loop_early_code, loop_early_code_next;
  logic                  loss;

  // fine counter decision, also read by the loop bench harness
  /* verilator lint_off UNUSEDSIGNAL */
  logic       fine_eval;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0] fine_index;
  logic [4:0] fine_code, fine_code_next;

  assign fine_index = binary_of(fine_gray);
  assign fine_code  = FINE_LOW + 5'(fine_index);

  always_comb begin
    state_next           = state;
    coarse_next          = coarse;
    fine_gray_next       = fine_gray;
    wait_count_next      = wait_count;
    prev_early_next      = prev_early;
    early_run_next       = early_run;
    measuring_next       = measuring;
    turn_next            = turn;
    late_run_next        = late_run;
    pause_next           = pause;
    last_up_next         = last_up;
    before_up_next       = before_up;
    third_up_next        = third_up;
    decision_count_next  = decision_count;
    lock_late_next       = lock_late;
    loop_early_code_next = loop_early_code;
    fine_eval            = 1'b0;

    case (state)
      IDLE:
        if (enable) state_next = START;

      // The search runs at fine code 3, the loop's shortest delay, so that at
      // ss it starts as far below three periods as the line allows.
      START:
        if (hold == '0) begin
          coarse_next     = '0;
          fine_gray_next  = gray_of(INDEX_LOW);
          wait_count_next = 1'b1;
          state_next      = WAIT;
        end

      // first step leaves code 0 after two cycles in force
      WAIT:
        if (wait_count) wait_count_next = 1'b0;
        else begin
          coarse_next     = coarse + 1'b1;
          prev_early_next = 1'b0;
          early_run_next  = '0;
          measuring_next  = 1'b0;
          state_next      = SEARCH;
        end

      // early_q judges the code of the previous cycle (judged). The early run
      // that ends at the first turn may have started inside a half period, so
      // the late run after it is what measures the period. At 300 MHz on the
      // ff line that late run is about 13 codes and at 533 MHz at most 9.
      SEARCH: begin
        prev_early_next = early_q;
        early_run_next  = early_q ? early_run + 1'b1 : '0;
        if (!measuring) begin
          if (!early_q && prev_early) begin
            turn_next      = judged;
            late_run_next  = CW'(1);
            measuring_next = 1'b1;
            if (judged == COARSE_TOP) begin
              coarse_next         = judged - 1'b1;
              fine_gray_next      = gray_of(INDEX_MID);
              pause_next          = 2'd2;
              decision_count_next = 2'd0;
              state_next          = TRACK;
            end else if (coarse != COARSE_TOP) coarse_next = coarse + 1'b1;
          end else if (early_q && early_run == RUN_WIDTH'(EARLY_RUN_LIMIT)) begin
            state_next = FAIL;
          end else if (judged == COARSE_TOP) begin
            state_next = FAIL;
          end else if (coarse != COARSE_TOP) begin
            coarse_next = coarse + 1'b1;
          end
        end else if (!early_q && late_run == CW'(HALF_PERIOD_LIMIT)) begin
          state_next = FAIL;
        end else if (early_q || judged == COARSE_TOP) begin
          // a late run cut short by the top code is taken as short enough
          coarse_next         = turn - 1'b1;
          fine_gray_next      = gray_of(INDEX_MID);
          pause_next          = 2'd2;
          decision_count_next = 2'd0;
          state_next          = TRACK;
        end else begin
          late_run_next = late_run + 1'b1;
          if (coarse != COARSE_TOP) coarse_next = coarse + 1'b1;
        end
      end

      // The first decision after a change is dropped: its edge may have
      // entered the line before the selects switched when the loop holds four
      // periods, and the rails take longer than a period to recover from a
      // step. The counter acts on the second, which judges the new code after
      // a whole cycle in force.
      TRACK:
        if (hold == '0) begin
          if (pause != 2'd0) pause_next = pause - 1'b1;
          else begin
            pause_next          = 2'd2;
            fine_eval           = 1'b1;
            last_up_next        = early_q;
            before_up_next      = last_up;
            third_up_next       = before_up;
            decision_count_next = (decision_count == 2'd3) ? 2'd3 : decision_count + 1'b1;
            if ((decision_count >= 2'd2 && early_q != last_up && last_up != before_up)
                || (decision_count == 2'd3 && early_q == last_up && last_up != before_up
                    && before_up == third_up)) begin
              lock_late_next       = !early_q;
              loop_early_code_next = early_q ? fine_code : fine_code - 1'b1;
              state_next           = LOCKED;
            end else if (early_q) begin
              if (fine_index != INDEX_TOP)
                fine_gray_next = gray_of(fine_index + 1'b1);
              else if (coarse != COARSE_TOP) begin
                coarse_next    = coarse + 1'b1;
                fine_gray_next = gray_of(fine_index + 1'b1 - CARRY);
              end else
                state_next = START;
            end else begin
              if (fine_index != 4'd0)
                fine_gray_next = gray_of(fine_index - 1'b1);
              else if (coarse != '0) begin
                coarse_next    = coarse - 1'b1;
                fine_gray_next = gray_of(fine_index - 1'b1 + CARRY);
              end else
                state_next = START;
            end
          end
        end

      // The first decision after the hold judges the frozen code, so the
      // counter acts on it and the codes move right after the hold.
      LOCKED:
        if (loss) begin
          pause_next          = 2'd0;
          decision_count_next = 2'd0;
          state_next          = TRACK;
        end

      PRESET:
        if (hold == '0) begin
          coarse_next         = preset_coarse;
          fine_gray_next      = gray_of(preset_fine_index);
          pause_next          = 2'd2;
          decision_count_next = 2'd0;
          state_next          = TRACK;
        end

      default: ;  // FAIL holds its codes
    endcase

    // enable and requests take over from any state
    if (!enable)             state_next = IDLE;
    else if (preset_request) state_next = PRESET;
    else if (relock_request) state_next = START;

    if (state == LOCKED && state_next != LOCKED) hold_next = HOLD_LOAD;
    else if (hold != '0)                         hold_next = hold - 1'b1;
    else                                         hold_next = hold;
  end

  assign fine_code_next = FINE_LOW + 5'(binary_of(fine_gray_next));

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      state           <= START;
      coarse          <= '0;
      judged          <= '0;
      fine_gray       <= gray_of(INDEX_LOW);
      wait_count      <= 1'b0;
      prev_early      <= 1'b0;
      early_run       <= '0;
      measuring       <= 1'b0;
      turn            <= '0;
      late_run        <= '0;
      pause           <= 2'd0;
      last_up         <= 1'b0;
      before_up       <= 1'b0;
      third_up        <= 1'b0;
      decision_count  <= 2'd0;
      hold            <= '0;
      lock_late       <= 1'b0;
      loop_early_code <= '0;
    end else begin
      state           <= state_next;
      coarse          <= coarse_next;
      judged          <= coarse;
      fine_gray       <= fine_gray_next;
      wait_count      <= wait_count_next;
      prev_early      <= prev_early_next;
      early_run       <= early_run_next;
      measuring       <= measuring_next;
      turn            <= turn_next;
      late_run        <= late_run_next;
      pause           <= pause_next;
      last_up         <= last_up_next;
      before_up       <= before_up_next;
      third_up        <= third_up_next;
      decision_count  <= decision_count_next;
      hold            <= hold_next;
      lock_late       <= lock_late_next;
      loop_early_code <= loop_early_code_next;
    end

  // monitor state
  monitor_t           monitor, monitor_next;
  logic               copy_on, copy_on_next;
  logic [4:0]         copy_code, copy_code_next;
  logic [4:0]         tap_low, tap_low_next;
  logic               taps_fit, taps_fit_next;
  logic [2:0]         tap, tap_next;
  logic [7:0]         slot, slot_next;
  logic               slot_last;
  logic [7:0]         gap_left, gap_left_next;
  logic [3:0]         window_active, window_active_next;
  logic               walk_up, walk_up_next;
  logic               walk_first, walk_first_next;
  logic               counted, counted_next;
  logic signed [11:0] balance, balance_next;
  logic [7:0]         reading, reading_next;
  logic               reading_valid, reading_valid_next;
  logic               lol_next;
  logic               monitor_run, copy_enable_next;

  // decisions and window
  logic [8:0]  decisions;
  logic [7:0]  slot_load;
  logic        code_early;

  // calibration offset and taps
  logic [4:0] copy_early_code;
  logic [4:0] tap_centre;
  logic       centre_fits;

  assign decisions = 9'd1 << window_active;
  assign slot_load = 8'(decisions - 9'd1);

  // A tie takes the loop's own side, so a matched copy keeps G = L when L
  // sits close to the balance. The walk starts at L, so the copy's code is L
  // or below on the first code and on a walk down, and the count starts at -1
  // there and at +1 on a walk up. W is even, so only a tie is moved across
  // zero and the verdict is the sign.
  assign code_early = balance < 0;

  // F - L is lock_late, so the centre F + (G - L) is G + lock_late, which
  // keeps the Gray decode of the fine code out of these paths.
  assign copy_early_code = walk_up ? copy_code - 1'b1 : copy_code;
  assign tap_centre      = copy_early_code + 5'(lock_late);
  assign centre_fits     = tap_centre >= 5'd2 && tap_centre <= 5'd16;

  // reading
  // balance counts late minus early decisions, 5W - 2N over a reading, so
  // R * 32 = 16 balance / W, truncated toward zero, and |R| >= 2 is
  // |balance| >= 4W.
  logic [11:0]        magnitude;
  logic [15:0]        scaled;
  logic signed [11:0] loss_limit;

  assign magnitude  = balance < 0 ? 12'(-balance) : 12'(balance);
  assign scaled     = {magnitude, 4'b0} >> window_active;
  assign loss_limit = 12'({decisions, 2'b0});
  assign loss       = monitor == EVALUATE && slot_last && (balance >= loss_limit || balance <= -loss_limit);

  always_comb begin
    monitor_next       = monitor;
    copy_on_next       = copy_on;
    copy_code_next     = copy_code;
    tap_low_next       = tap_low;
    taps_fit_next      = taps_fit;
    tap_next           = tap;
    slot_next          = slot;
    gap_left_next      = gap_left;
    window_active_next = window_active;
    walk_up_next       = walk_up;
    walk_first_next    = walk_first;
    balance_next       = counted ? balance + (mon_early_q ? -12'sd1 : 12'sd1) : balance;
    reading_next       = reading;
    reading_valid_next = reading_valid;

    // the decision that judges this cycle is counted in the next
    counted_next = monitor == CALIBRATE_COUNT || (monitor == WINDOW_COUNT && copy_on);

    case (monitor)
      MONITOR_OFF:
        if (state == LOCKED && mon_enable) begin
          copy_code_next     = loop_early_code;
          window_active_next = window_code;
          walk_first_next    = 1'b1;
          slot_next          = 8'd1;
          monitor_next       = CALIBRATE_SKIP;
        end

      CALIBRATE_SKIP:
        if (!slot_last) slot_next = slot - 1'b1;
        else begin
          slot_next    = slot_load;
          balance_next = -12'sd1;
          monitor_next = CALIBRATE_COUNT;
        end

      CALIBRATE_COUNT:
        if (!slot_last) slot_next = slot - 1'b1;
        else begin
          slot_next    = 8'd1;
          monitor_next = CALIBRATE_TURN;
        end

      // The first cycle waits for the last decision and keeps the taps that a
      // turn would give. The copy's code is held through both cycles, and
      // their decisions are not counted.
      CALIBRATE_TURN:
        if (!slot_last) begin
          slot_next     = slot - 1'b1;
          tap_low_next  = tap_centre - 5'd2;
          taps_fit_next = centre_fits;
        end else if (walk_first || code_early == walk_up) begin
          if (code_early ? copy_code == COPY_TOP : copy_code == 5'd0)
            monitor_next = HALTED;
          else begin
            copy_code_next  = code_early ? copy_code + 1'b1 : copy_code - 1'b1;
            walk_up_next    = code_early;
            walk_first_next = 1'b0;
            slot_next       = slot_load;
            balance_next    = code_early ? 12'sd1 : -12'sd1;
            monitor_next    = CALIBRATE_COUNT;
          end
        end else if (!taps_fit)
          monitor_next = HALTED;
        else begin
          copy_code_next = tap_low;
          copy_on_next   = 1'b1;
          tap_next       = 3'd0;
          slot_next      = slot_load;
          balance_next   = '0;
          monitor_next   = WINDOW_COUNT;
        end

      WINDOW_SKIP:
        if (!slot_last) slot_next = slot - 1'b1;
        else begin
          tap_next     = 3'd0;
          slot_next    = slot_load;
          balance_next = '0;
          monitor_next = WINDOW_COUNT;
        end

      // a tap change is counted for the tap it judged, one cycle later
      WINDOW_COUNT:
        if (!slot_last) slot_next = slot - 1'b1;
        else if (tap != 3'd4) begin
          tap_next  = tap + 1'b1;
          slot_next = slot_load;
          if (copy_on) copy_code_next = copy_code + 1'b1;
        end else if (copy_on) begin
          slot_next    = 8'd1;
          monitor_next = EVALUATE;
        end else begin
          gap_left_next = gap_left - 1'b1;
          copy_on_next  = gap_left == 8'd1;
          if (gap_left == 8'd1) copy_code_next = tap_low;
          slot_next     = 8'd1;
          monitor_next  = WINDOW_SKIP;
        end

      // the first cycle waits for the last decision
      EVALUATE:
        if (!slot_last) slot_next = slot - 1'b1;
        else begin
          reading_next       = balance < 0 ? 8'(-scaled) : 8'(scaled);
          reading_valid_next = 1'b1;
          window_active_next = window_code;
          gap_left_next      = gap;
          copy_on_next       = 1'b0;
          slot_next          = 8'd1;
          monitor_next       = WINDOW_SKIP;
        end

      default: ;  // HALTED until locked or monitor enable falls
    endcase

    monitor_run = state_next == LOCKED && mon_enable;
    if (!monitor_run) begin
      monitor_next = MONITOR_OFF;
      copy_on_next = 1'b0;
    end

    // The copy's code holds when the monitor stops. A loss comes only in
    // EVALUATE, where the code holds anyway, so it is left out of this path.
    if (!mon_enable || !enable || preset_request || relock_request) copy_code_next = copy_code;

    copy_enable_next = monitor_next == CALIBRATE_SKIP || monitor_next == CALIBRATE_COUNT ||
                       monitor_next == CALIBRATE_TURN ||
                       ((monitor_next == WINDOW_SKIP || monitor_next == WINDOW_COUNT) && copy_on_next);

    if (state_next == LOCKED && state != LOCKED) reading_valid_next = 1'b0;

    if (relock_request || (state_next == LOCKED && state != LOCKED)) lol_next = 1'b0;
    else if (loss && state_next == TRACK)                             lol_next = 1'b1;
    else                                                              lol_next = lol;
  end

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      monitor       <= MONITOR_OFF;
      copy_on       <= 1'b0;
      copy_code     <= FINE_LOW + 5'(INDEX_LOW);
      tap_low       <= '0;
      taps_fit      <= 1'b0;
      tap           <= '0;
      slot          <= '0;
      slot_last     <= 1'b1;
      gap_left      <= '0;
      window_active <= WINDOW_HIGH;
      walk_up       <= 1'b0;
      walk_first    <= 1'b0;
      counted       <= 1'b0;
      balance       <= '0;
      reading       <= '0;
      reading_valid <= 1'b0;
      lol           <= 1'b0;
    end else begin
      monitor       <= monitor_next;
      copy_on       <= copy_on_next;
      copy_code     <= copy_code_next;
      tap_low       <= tap_low_next;
      taps_fit      <= taps_fit_next;
      tap           <= tap_next;
      slot          <= slot_next;
      slot_last     <= slot_next == 8'd0;
      gap_left      <= gap_left_next;
      window_active <= window_active_next;
      walk_up       <= walk_up_next;
      walk_first    <= walk_first_next;
      counted       <= counted_next;
      balance       <= balance_next;
      reading       <= reading_next;
      reading_valid <= reading_valid_next;
      lol           <= lol_next;
    end

  // registered line controls
  // The copy keeps its last code while it is off.
  logic [10:0] switches_reset, switches_next, copy_switches_next;

  assign switches_reset     = switches_of(FINE_LOW + 5'(INDEX_LOW));
  assign switches_next      = switches_of(fine_code_next);
  assign copy_switches_next = switches_of(copy_code_next);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      coarse_sel           <= COARSE_STAGES'(1);
      {fine_swb, fine_swa} <= switches_reset;
      {mon_swb, mon_swa}   <= switches_reset;
      mon_en               <= 1'b0;
      locked               <= 1'b0;
      fail                 <= 1'b0;
    end else begin
      coarse_sel           <= COARSE_STAGES'(1) << coarse_next;
      {fine_swb, fine_swa} <= switches_next;
      {mon_swb, mon_swa}   <= copy_switches_next;
      mon_en               <= copy_enable_next;
      locked               <= state_next == LOCKED;
      fail                 <= state_next == FAIL;
    end

  // register read, one cycle after the address
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) reg_rdata <= 8'd0;
    else
      case (reg_addr)
        3'd0:    reg_rdata <= {window_code, 1'b0, mon_enable, 1'b0, enable};
        3'd1:    reg_rdata <= {monitor == HALTED, state, reading_valid, lol, fail, locked};
        3'd2:    reg_rdata <= 8'(coarse);
        3'd3:    reg_rdata <= 8'(fine_code);
        3'd4:    reg_rdata <= reading;
        3'd5:    reg_rdata <= 8'(preset_coarse);
        3'd6:    reg_rdata <= 8'(FINE_LOW + 5'(preset_fine_index));
        default: reg_rdata <= gap;
      endcase

endmodule
