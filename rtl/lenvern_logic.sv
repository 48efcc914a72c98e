// lenvern loop logic
//
// The sequencer starts at coarse code 0, waits two cycles and steps the coarse
// code up once a cycle on decisions that are one cycle old, backing off two
// steps at the first early-to-late turn. A Gray-coded fine counter then moves
// one fine code every second cycle, so each decision judges the code still in
// force, and carries into the coarse code by ten fine codes at either end. Both
// codes freeze once three successive fine decisions alternate, and any later
// fall of locked holds the codes for DRAIN_CYCLES cycles before they move.
//
// | Addr | Register      | Bits                                                            |
// |------|---------------|-----------------------------------------------------------------|
// | 0    | control       | 0 enable, 1 relock, 2 monitor enable, 3 preset load, 7:4 window |
// | 1    | status        | 0 locked, 1 fail, 2 lol, 6:4 state (state_t)                    |
// | 2    | coarse code   | 0 to COARSE_STAGES-1                                            |
// | 3    | fine code     | 3 to 15 in the loop                                             |
// | 4    | monitor       | reads 0                                                         |
// | 5    | preset coarse | clamped to the top code                                         |
// | 6    | preset fine   | clamped to 3 to 15                                              |
//
// Relock and preset load are actions and read back as 0. The window code n
// sets W = 8 * 2^n decisions (5 after reset).

`timescale 1ns/1ps

module lenvern_logic #(
    parameter int COARSE_STAGES   = 26,
    parameter int EARLY_RUN_LIMIT = 14,
    parameter int DRAIN_CYCLES    = 4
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
    output logic [5:0]               mon_swb
);

  localparam int CW = $clog2(COARSE_STAGES);
  localparam logic [CW-1:0] COARSE_TOP = CW'(COARSE_STAGES - 1);

  // fine loop range, as index 0..12 over codes 3..15
  localparam logic [4:0] FINE_LOW   = 5'd3;
  localparam logic [4:0] FINE_HIGH  = 5'd15;
  localparam logic [3:0] INDEX_TOP  = 4'(FINE_HIGH - FINE_LOW);
  localparam logic [3:0] INDEX_MID  = 4'd6;
  localparam logic [3:0] CARRY      = 4'd10;

  localparam int RUN_WIDTH  = $clog2(EARLY_RUN_LIMIT + 1);
  localparam int HOLD_WIDTH = $clog2(DRAIN_CYCLES + 2);
  // the cycle in which locked falls is the first drain cycle
  localparam logic [HOLD_WIDTH-1:0] HOLD_LOAD = HOLD_WIDTH'(DRAIN_CYCLES > 0 ? DRAIN_CYCLES - 1 : 0);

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
  /* verilator lint_off UNUSEDSIGNAL */
  logic mon_early_q;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      early_q     <= 1'b0;
      mon_early_q <= 1'b0;
    end else begin
      early_q     <= early;
      mon_early_q <= mon_early;
    end

  // registers
  logic       enable, mon_enable;
  logic [3:0] window;
  logic [7:0] preset_coarse, preset_fine;
  logic       control_write, relock_request, preset_request;

  assign control_write  = reg_we && reg_addr == 3'd0;
  assign relock_request = control_write && reg_wdata[1];
  assign preset_request = control_write && reg_wdata[3];

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      enable        <= 1'b1;
      mon_enable    <= 1'b0;
      window        <= 4'd5;
      preset_coarse <= 8'd0;
      preset_fine   <= 8'(FINE_LOW + INDEX_MID);
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: begin
          enable     <= reg_wdata[0];
          mon_enable <= reg_wdata[2];
          window     <= reg_wdata[7:4];
        end
        3'd5:    preset_coarse <= reg_wdata;
        3'd6:    preset_fine   <= reg_wdata;
        default: ;
      endcase
    end

  // presets clamped to the loop range
  logic [CW-1:0] preset_coarse_code;
  logic [3:0]    preset_fine_index;

  assign preset_coarse_code = (preset_coarse > 8'(COARSE_TOP)) ? COARSE_TOP : CW'(preset_coarse);
  assign preset_fine_index  = (preset_fine < 8'(FINE_LOW))  ? 4'd0 :
                              (preset_fine > 8'(FINE_HIGH)) ? INDEX_TOP :
                              4'(preset_fine - 8'(FINE_LOW));

  // loop state
  state_t                state, state_next;
  logic [CW-1:0]         coarse, coarse_next;
  logic [CW-1:0]         judged;
  logic [3:0]            fine_gray, fine_gray_next;
  logic                  wait_count, wait_count_next;
  logic                  prev_early, prev_early_next;
  logic [RUN_WIDTH-1:0]  early_run, early_run_next;
  logic                  act, act_next;
  logic                  last_up, last_up_next;
  logic                  before_up, before_up_next;
  logic [1:0]            decision_count, decision_count_next;
  logic [HOLD_WIDTH-1:0] hold, hold_next;

  // fine counter decision, also read by the loop bench harness
  /* verilator lint_off UNUSEDSIGNAL */
  logic       fine_eval;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0] fine_index;
  logic [4:0] fine_code, fine_code_next;

  assign fine_index = binary_of(fine_gray);
  assign fine_code  = FINE_LOW + 5'(fine_index);

  always_comb begin
    state_next          = state;
    coarse_next         = coarse;
    fine_gray_next      = fine_gray;
    wait_count_next     = wait_count;
    prev_early_next     = prev_early;
    early_run_next      = early_run;
    act_next            = act;
    last_up_next        = last_up;
    before_up_next      = before_up;
    decision_count_next = decision_count;
    fine_eval           = 1'b0;

    case (state)
      IDLE:
        if (enable) state_next = START;

      START:
        if (hold == '0) begin
          coarse_next     = '0;
          fine_gray_next  = gray_of(INDEX_MID);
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
          state_next      = SEARCH;
        end

      // early_q judges the code of the previous cycle (judged)
      SEARCH: begin
        prev_early_next = early_q;
        early_run_next  = early_q ? early_run + 1'b1 : '0;
        if (!early_q && prev_early) begin
          coarse_next         = judged - 1'b1;
          fine_gray_next      = gray_of(INDEX_MID);
          act_next            = 1'b0;
          decision_count_next = 2'd0;
          state_next          = TRACK;
        end else if (early_q && early_run == RUN_WIDTH'(EARLY_RUN_LIMIT)) begin
          state_next = FAIL;
        end else if (judged == COARSE_TOP) begin
          state_next = FAIL;
        end else if (coarse != COARSE_TOP) begin
          coarse_next = coarse + 1'b1;
        end
      end

      TRACK:
        if (hold == '0) begin
          act_next = !act;
          if (act) begin
            fine_eval           = 1'b1;
            last_up_next        = early_q;
            before_up_next      = last_up;
            decision_count_next = (decision_count == 2'd2) ? 2'd2 : decision_count + 1'b1;
            if (decision_count == 2'd2 && early_q != last_up && last_up != before_up) begin
              state_next = LOCKED;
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

      PRESET:
        if (hold == '0) begin
          coarse_next         = preset_coarse_code;
          fine_gray_next      = gray_of(preset_fine_index);
          act_next            = 1'b0;
          decision_count_next = 2'd0;
          state_next          = TRACK;
        end

      default: ;  // LOCKED and FAIL hold their codes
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

  logic [10:0] switches_reset, switches_next;

  assign switches_reset = switches_of(FINE_LOW + 5'(INDEX_MID));
  assign switches_next  = switches_of(fine_code_next);

  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      state          <= START;
      coarse         <= '0;
      judged         <= '0;
      fine_gray      <= gray_of(INDEX_MID);
      wait_count     <= 1'b0;
      prev_early     <= 1'b0;
      early_run      <= '0;
      act            <= 1'b0;
      last_up        <= 1'b0;
      before_up      <= 1'b0;
      decision_count <= 2'd0;
      hold           <= '0;
    end else begin
      state          <= state_next;
      coarse         <= coarse_next;
      judged         <= coarse;
      fine_gray      <= fine_gray_next;
      wait_count     <= wait_count_next;
      prev_early     <= prev_early_next;
      early_run      <= early_run_next;
      act            <= act_next;
      last_up        <= last_up_next;
      before_up      <= before_up_next;
      decision_count <= decision_count_next;
      hold           <= hold_next;
    end

  // registered line controls
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) begin
      coarse_sel           <= COARSE_STAGES'(1);
      {fine_swb, fine_swa} <= switches_reset;
      {mon_swb, mon_swa}   <= switches_reset;
      locked               <= 1'b0;
      fail                 <= 1'b0;
    end else begin
      coarse_sel           <= COARSE_STAGES'(1) << coarse_next;
      {fine_swb, fine_swa} <= switches_next;
      {mon_swb, mon_swa}   <= switches_next;
      locked               <= state_next == LOCKED;
      fail                 <= state_next == FAIL;
    end

  assign lol = 1'b0;

  // register read, one cycle after the address
  always_ff @(posedge clk or negedge rst_n_int)
    if (!rst_n_int) reg_rdata <= 8'd0;
    else
      case (reg_addr)
        3'd0:    reg_rdata <= {window, 1'b0, mon_enable, 1'b0, enable};
        3'd1:    reg_rdata <= {1'b0, state, 1'b0, lol, fail, locked};
        3'd2:    reg_rdata <= 8'(coarse);
        3'd3:    reg_rdata <= 8'(fine_code);
        3'd5:    reg_rdata <= preset_coarse;
        3'd6:    reg_rdata <= preset_fine;
        default: reg_rdata <= 8'd0;
      endcase

endmodule
