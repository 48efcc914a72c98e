// Self-checking testbench of lenvern_logic around a phase model of the loop and the monitor copy
`timescale 1ns/100ps

module lenvern_logic_tb;

  localparam int STAGES     = 26;
  localparam int DRAIN      = 4;
  localparam int LOCK_LIMIT = 64;  // logic cycles, 512 reference cycles
  // A search measures the late half period after its first turn and fails above ten codes,
  // so a reference searched for needs a period; 180 tenths of t_d is 2.05 ns at ff's 114 ps.
  localparam int SEARCH_PERIOD = 180;

  // status state field
  localparam logic [2:0] S_IDLE = 3'd0, S_START = 3'd1, S_SEARCH = 3'd3, S_TRACK = 3'd4,
                         S_LOCKED = 3'd5, S_FAIL = 3'd6;

  // monitor states
  localparam logic [2:0] M_CALIBRATE_SKIP = 3'd1, M_EVALUATE = 3'd6, M_HALTED = 3'd7;

  // control values: enable and monitor enable with a window code
  localparam logic [7:0] CONTROL_RESET = 8'h85;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              early = 1'b0;
  logic              mon_early = 1'b0;
  logic [2:0]        reg_addr = 3'd0;
  logic [7:0]        reg_wdata = 8'd0;
  logic              reg_we = 1'b0;
  logic [7:0]        reg_rdata;
  logic              locked, fail, lol;
  logic [STAGES-1:0] coarse_sel;
  logic [4:0]        fine_swa, mon_swa;
  logic [5:0]        fine_swb, mon_swb;
  logic              mon_en;

  lenvern_logic #(.COARSE_STAGES(STAGES), .DRAIN_CYCLES(DRAIN)) dut (.*);

  // preset reset values out of range, clamped
  logic              preset_we = 1'b0;
  logic [7:0]        preset_rdata;
  logic [STAGES-1:0] preset_coarse_sel;
  logic [4:0]        preset_fine_swa;
  logic [5:0]        preset_fine_swb;
  lenvern_logic #(.COARSE_STAGES(STAGES), .PRESET_COARSE_RESET(40), .PRESET_FINE_RESET(20)) dut_preset (
      .clk, .rst_n, .early, .mon_early, .reg_addr, .reg_wdata, .reg_we(preset_we),
      .reg_rdata(preset_rdata), .locked(), .fail(), .lol(), .coarse_sel(preset_coarse_sel),
      .fine_swa(preset_fine_swa), .fine_swb(preset_fine_swb), .mon_swa(), .mon_swb(), .mon_en());

  always #5 clk = !clk;

  int passed = 0, failed = 0, cases = 0, unknown_bits = 0;

  task automatic check(input bit ok, input string name);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // line decode
  function automatic int position(input logic [31:0] onehot);
    for (int i = 0; i < 32; i++) if (onehot[i]) return i;
    return -1;
  endfunction

  function automatic int coarse_code();
    return position(32'(coarse_sel));
  endfunction

  // code = 2b + 5c - 4 with c at swa and b + c at swb
  function automatic int fine_code();
    int b, c;
    c = position(32'(fine_swa));
    b = position(32'(fine_swb)) + 1 - c;
    return 2 * b + 5 * c - 4;
  endfunction

  // loop model
  // Delay in tenths of t_d: 10 a coarse step, 0.2 t_d per B stage and 0.5 t_d
  // per C stage. A nonzero period wraps the error into half a period either
  // way, as the detector sees it. The balance is target + fraction.
  int  period = 0;
  int  target = 0;
  real fraction = 0.0;
  int  base = 0;
  bit  driven = 1'b0;
  bit  scripted = 1'b0;
  bit  script_up = 1'b0;

  // copy model
  // The copy runs the same coarse code with its own fine code, copy_skew
  // steps later than the loop's cell. With dither on, cycle j adds
  // (j mod W + 0.5) / W - 0.5 steps, so W decisions at one code sample its
  // error uniformly over one step. The copy decides the opposite of its error
  // on its first two cycles on and gives x while it is off, so a counted
  // filling or idle decision changes the reading.
  real copy_skew = 0.0;
  bit  dither = 1'b0;
  int  window = 8;
  int  model_cycle = 0;
  int  copy_on_cycles = 0;

  // fine code to b and c
  int  chain_b[19] = '{2, 0, 3, 1, 4, 2, 0, 3, 1, 4, 2, 0, 3, 1, 4, 2, 0, 3, 1};
  int  chain_c[19] = '{0, 1, 0, 1, 0, 1, 2, 1, 2, 1, 2, 3, 2, 3, 2, 3, 4, 3, 4};

  function automatic int line_delay();
    int b, c;
    c = position(32'(fine_swa));
    b = position(32'(fine_swb)) + 1 - c;
    return base + 10 * coarse_code() + 2 * b + 5 * c;
  endfunction

  function automatic int phase_error();
    int error;
    error = line_delay() - target;
    if (period == 0) return error;
    error = ((error % period) + period) % period;
    return (2 * error >= period) ? error - period : error;
  endfunction

  function automatic real wrapped(input real error);
    if (period == 0) return error;
    while (2.0 * error >= period) error -= period;
    while (2.0 * error < -period) error += period;
    return error;
  endfunction

  // copy code from mon_swa and mon_swb, -1 if not a code of the cell
  function automatic int copy_code();
    int b, c, code;
    if (!$onehot(mon_swa) || !$onehot(mon_swb)) return -1;
    c = position(32'(mon_swa));
    b = position(32'(mon_swb)) + 1 - c;
    code = 2 * b + 5 * c - 4;
    if (code < 0 || code > 18 || chain_b[code] != b || chain_c[code] != c) return -1;
    return code;
  endfunction

  function automatic real dither_of(input int j);
    return dither ? ((j % window) + 0.5) / window - 0.5 : 0.0;
  endfunction

  // copy error at a copy code of the present coarse code, in fine steps
  function automatic real copy_error(input int code);
    return wrapped(base + 10 * coarse_code() + code + 4 - target - fraction + copy_skew);
  endfunction

  function automatic bit copy_early_at(input int code, input int j);
    return copy_error(code) + dither_of(j) < 0.0;
  endfunction

  // The decision on the code in force reaches the logic at the next edge. In
  // scripted mode the decision that the fine counter will act on is script_up
  // and the ignored one is its opposite.
  always @(posedge clk) begin
    #1;
    model_cycle++;
    copy_on_cycles = mon_en ? copy_on_cycles + 1 : 0;
    if (driven) begin
      if (!scripted) early <= wrapped(line_delay() - target - fraction) < 0.0;
      else if (dut.state == S_TRACK && dut.pause == 2'd1 && dut.hold == 0) early <= script_up;
      else early <= !script_up;
      if (!mon_en)                  mon_early <= 1'bx;
      else if (copy_on_cycles <= 2) mon_early <= !copy_early_at(copy_code(), model_cycle);
      else                          mon_early <= copy_early_at(copy_code(), model_cycle);
    end
  end

  // running checks
  int  low_count = 1000;
  int  last_fine_change = 0;
  int  cycle = 0;
  int  drain_errors = 0, drain_events = 0;
  int  onehot_errors = 0, mirror_errors = 0;
  int  step_errors = 0, steps = 0;
  int  spacing_errors = 0, gray_errors = 0;
  int  unknown_errors = 0;
  int  search_fine_errors = 0, search_cycles = 0;
  int  enable_errors = 0, copy_code_errors = 0;
  int  previous_coarse = 0, previous_fine = 3, previous_delay = 0;
  bit  previous_locked = 1'b0;
  logic [2:0] previous_state = S_START;
  logic [3:0] previous_gray = 4'd0;
  logic [4:0] previous_mon_swa;
  logic [5:0] previous_mon_swb;
  logic [3:0] gray_change;
  logic [59:0] outputs;

  // Icarus misreads $isunknown and $countones of an expression, so they are
  // given variables only.
  function automatic logic [59:0] all_outputs();
    return {reg_rdata, locked, fail, lol, coarse_sel, fine_swa, fine_swb, mon_swa, mon_swb, mon_en};
  endfunction

  function automatic int unknown_count(input logic [59:0] value);
    int count = 0;
    for (int i = 0; i < 60; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  always @(posedge clk) begin
    #2;
    cycle++;
    if (rst_n) begin
      outputs = all_outputs();
      if ($isunknown(outputs)) unknown_errors++;
      if (!$onehot(coarse_sel) || !$onehot(fine_swa) || !$onehot(fine_swb)) onehot_errors++;
      if (!mon_en && (mon_swa !== previous_mon_swa || mon_swb !== previous_mon_swb)) mirror_errors++;
      if (mon_en && !locked) enable_errors++;
      if (copy_code() < 0) copy_code_errors++;
      if (dut.state == S_SEARCH) begin
        search_cycles++;
        if (fine_code() != 3) search_fine_errors++;
      end

      if (coarse_code() != previous_coarse || fine_code() != previous_fine) begin
        if (previous_locked || low_count < DRAIN) drain_errors++;
        if (low_count >= DRAIN && low_count < DRAIN + 4) drain_events++;
        if (previous_state == S_TRACK) begin
          steps++;
          if (line_delay() - previous_delay != 1 && line_delay() - previous_delay != -1) step_errors++;
          if (cycle - last_fine_change < 3) spacing_errors++;
          gray_change = dut.fine_gray ^ previous_gray;
          if (coarse_code() == previous_coarse && $countones(gray_change) != 1) gray_errors++;
          last_fine_change = cycle;
        end
      end
    end
    low_count       = !rst_n ? 1000 : locked ? 0 : (low_count < 1000 ? low_count + 1 : low_count);
    previous_locked = locked;
    previous_coarse = coarse_code();
    previous_fine   = fine_code();
    previous_delay  = line_delay();
    previous_state  = dut.state;
    previous_gray   = dut.fine_gray;
    previous_mon_swa = mon_swa;
    previous_mon_swb = mon_swb;
  end

  // copy code segments while recording, OFF_MARK while mon_en is low
  localparam int OFF_MARK = 99;
  bit recording = 1'b0;
  int segment_code[$], segment_length[$];
  int run_code = -2, run_length = 0, sample = 0;
  int lock_rise_cycle = -1, enable_rise_cycle = -1, record_cycle = 0;
  bit previous_enable = 1'b0, recorded_locked = 1'b0;
  int burst_high = 0, burst_low = 0;
  int calibrated_offset = 0;

  always @(posedge clk) begin
    #2;
    if (recording) begin
      sample = mon_en ? copy_code() : OFF_MARK;
      if (sample == run_code) run_length++;
      else begin
        if (run_length > 0) begin
          segment_code.push_back(run_code);
          segment_length.push_back(run_length);
        end
        run_code   = sample;
        run_length = 1;
      end
      if (locked && !recorded_locked && lock_rise_cycle < 0) lock_rise_cycle = record_cycle;
      if (mon_en && !previous_enable && enable_rise_cycle < 0) enable_rise_cycle = record_cycle;
    end
    record_cycle++;
    previous_enable = mon_en;
    recorded_locked = locked;
    if (dut.monitor == M_CALIBRATE_SKIP) calibrated_offset = copy_early_code() - loop_early_code();
  end

  // register port
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    @(posedge clk);
    #1 data = reg_rdata;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // cycles until locked or fail, or limit + 1
  task automatic run_until_settled(input int limit, output int cycles);
    cycles = 0;
    while (!locked && !fail && cycles <= limit) begin
      @(posedge clk);
      #3 cycles++;
    end
  endtask

  // control defaults to enable with the monitor off and window code 5
  task automatic preset_load(input int coarse, input int fine, input logic [7:0] control = 8'h51);
    write_reg(3'd5, 8'(coarse));
    write_reg(3'd6, 8'(fine));
    write_reg(3'd0, control | 8'h08);
  endtask

  // tests
  int period_list[3] = '{120, 150, 180};
  logic [7:0] data;
  int cycles, worst_cycles, worst_error, unlocked_cases;
  int coarse_at_fail, fail_cases, locked_cases;
  bit seen, locked_seen;
  int code_before, fine_before, hold_cycles;
  int expected;
  real applied, worst_reading;
  real drifts[8] = '{1.2, -1.8, 0.8, -0.2, 1.0, -1.0, 1.9, -1.9};

  initial begin
    // reset, with unknown decisions while held
    early     = 1'bx;
    mon_early = 1'bx;
    repeat (3) @(posedge clk);
    #1 outputs = all_outputs();
    unknown_bits += unknown_count(outputs);
    check(!$isunknown(outputs), "reset: every output known while reset is held");
    check(coarse_sel == STAGES'(1) && fine_code() == 3 && !locked && !fail && !lol && reg_rdata == 8'd0,
          "reset: coarse 0, fine 3, status low");
    early     = 1'b0;
    mon_early = 1'b0;
    driven    = 1'b1;
    @(negedge clk) rst_n = 1'b1;
    repeat (12) @(posedge clk);
    #1 outputs = all_outputs();
    unknown_bits += unknown_count(outputs);
    check(!$isunknown(outputs), "reset: every output known after release");

    cases++;

    // registers after reset
    read_reg(3'd0, data); check(data == CONTROL_RESET, "registers: control resets to enable, monitor, window 8");
    read_reg(3'd1, data); check((data & 8'h8c) == 8'd0, "registers: status resets with lol, valid and bit 7 low");
    read_reg(3'd4, data); check(data == 8'd0, "registers: monitor reading resets to 0");
    read_reg(3'd5, data); check(data == 8'd0, "registers: preset coarse resets to 0");
    read_reg(3'd6, data); check(data == 8'd9, "registers: preset fine resets to 9");
    read_reg(3'd7, data); check(data == 8'd7, "registers: monitor gap resets to 7");
    @(negedge clk) reg_addr = 3'd5;
    @(posedge clk) #1 check(preset_rdata == 8'(STAGES - 1), "registers: preset coarse reset 40 clamps to the top");
    @(negedge clk) reg_addr = 3'd6;
    @(posedge clk) #1 check(preset_rdata == 8'd15, "registers: preset fine reset 20 clamps to 15");
    @(negedge clk) begin reg_addr = 3'd0; reg_wdata = 8'h59; preset_we = 1'b1; end
    @(negedge clk) preset_we = 1'b0;
    @(posedge clk);
    #1 check(position(32'(preset_coarse_sel)) == STAGES - 1 && preset_fine_swa == 5'b01000 &&
             preset_fine_swb == 6'b010000, "registers: one preset load takes the reset presets");

    write_reg(3'd5, 8'd17);  read_reg(3'd5, data); check(data == 8'd17, "registers: preset coarse write");
    write_reg(3'd5, 8'd25);  read_reg(3'd5, data); check(data == 8'd25, "registers: preset coarse top code");
    write_reg(3'd5, 8'd26);  read_reg(3'd5, data); check(data == 8'd25, "registers: preset coarse 26 clamps to 25");
    write_reg(3'd5, 8'd255); read_reg(3'd5, data); check(data == 8'd25, "registers: preset coarse 255 clamps to 25");
    write_reg(3'd5, 8'd0);   read_reg(3'd5, data); check(data == 8'd0, "registers: preset coarse 0");
    write_reg(3'd6, 8'd12);  read_reg(3'd6, data); check(data == 8'd12, "registers: preset fine write");
    write_reg(3'd6, 8'd3);   read_reg(3'd6, data); check(data == 8'd3, "registers: preset fine 3");
    write_reg(3'd6, 8'd2);   read_reg(3'd6, data); check(data == 8'd3, "registers: preset fine 2 clamps to 3");
    write_reg(3'd6, 8'd0);   read_reg(3'd6, data); check(data == 8'd3, "registers: preset fine 0 clamps to 3");
    write_reg(3'd6, 8'd15);  read_reg(3'd6, data); check(data == 8'd15, "registers: preset fine 15");
    write_reg(3'd6, 8'd16);  read_reg(3'd6, data); check(data == 8'd15, "registers: preset fine 16 clamps to 15");
    write_reg(3'd6, 8'd200); read_reg(3'd6, data); check(data == 8'd15, "registers: preset fine 200 clamps to 15");
    write_reg(3'd7, 8'd0);   read_reg(3'd7, data); check(data == 8'd7, "registers: gap 0 stored as 7");
    write_reg(3'd7, 8'd6);   read_reg(3'd7, data); check(data == 8'd7, "registers: gap 6 stored as 7");
    write_reg(3'd7, 8'd8);   read_reg(3'd7, data); check(data == 8'd8, "registers: gap 8");
    write_reg(3'd7, 8'd255); read_reg(3'd7, data); check(data == 8'd255, "registers: gap 255");
    write_reg(3'd7, 8'd7);
    write_reg(3'd0, 8'h37);  read_reg(3'd0, data); check(data == 8'h35, "registers: control reads back, relock clears");
    write_reg(3'd0, 8'h0d);  read_reg(3'd0, data); check(data == 8'h15, "registers: window 0 clamps to 1, preset clears");
    write_reg(3'd0, 8'h95);  read_reg(3'd0, data); check(data == 8'h85, "registers: window 9 clamps to 8");
    write_reg(3'd0, 8'hf5);  read_reg(3'd0, data); check(data == 8'h85, "registers: window 15 clamps to 8");
    write_reg(3'd0, 8'h21);  read_reg(3'd0, data); check(data == 8'h21, "registers: window 2, monitor off");
    write_reg(3'd0, 8'h51);
    repeat (3) @(posedge clk);
    code_before = coarse_code(); fine_before = fine_code();
    write_reg(3'd1, 8'hff);  read_reg(3'd1, data); check((data & 8'h8c) == 8'd0, "registers: status ignores writes");
    write_reg(3'd2, 8'd7);   read_reg(3'd2, data); check(data == 8'(coarse_code()), "registers: coarse code reads the line");
    write_reg(3'd3, 8'd4);   read_reg(3'd3, data); check(data == 8'(fine_code()), "registers: fine code reads the line");
    write_reg(3'd4, 8'd9);   read_reg(3'd4, data); check(data == 8'd0, "registers: monitor reading ignores writes");

    cases++;

    // search from reset to lock at a mid point
    period = SEARCH_PERIOD; target = 137; base = 0;
    reset_dut();
    cycles = 0;
    while (coarse_code() == 0 && cycles < 20) begin
      @(posedge clk);
      #3 cycles++;
    end
    check(cycles == 5, $sformatf("mid lock: first step %0d edges after release (2 synchroniser, 1 start, 2 wait)",
                                 cycles));
    seen = 1'b0;
    while (!locked && !fail && cycles < 100) begin
      @(posedge clk);
      #3 cycles++;
      if (!seen && dut.state == S_TRACK) begin
        seen = 1'b1;
        check(coarse_code() == 12 && fine_code() == 9, "mid lock: search backs off to the last early code, fine 9");
      end
    end
    check(locked && !fail, "mid lock: locked, fail low");
    check(coarse_code() == 12 && fine_code() == 12, "mid lock: frozen at coarse 12, fine 12 (delay 136 for 137)");
    check(cycles <= LOCK_LIMIT, $sformatf("mid lock: lock time %0d logic cycles", cycles));
    read_reg(3'd1, data); check(data == {1'b0, S_LOCKED, 4'b0001}, "mid lock: status shows locked");
    read_reg(3'd2, data); check(data == 8'd12, "mid lock: coarse register");
    read_reg(3'd3, data); check(data == 8'd12, "mid lock: fine register");
    code_before = coarse_code(); fine_before = fine_code();
    target = 60;
    repeat (40) @(posedge clk);
    #3 check(locked && coarse_code() == code_before && fine_code() == fine_before, "mid lock: codes frozen while locked");

    cases++;

    // search from reset at every phase of three periods
    foreach (period_list[k]) begin
      worst_cycles = 0; worst_error = 0; unlocked_cases = 0;
      for (int phase = 0; phase < period_list[k]; phase++) begin
        period = period_list[k]; target = phase; base = 0;
        reset_dut();
        run_until_settled(100, cycles);
        if (!locked || fail) unlocked_cases++;
        if (cycles > worst_cycles) worst_cycles = cycles;
        if (phase_error() > worst_error) worst_error = phase_error();
        if (-phase_error() > worst_error) worst_error = -phase_error();
      end
      $display("      period %0d: worst lock time %0d logic cycles, worst error %0d fine steps",
               period_list[k], worst_cycles, worst_error);
      check(unlocked_cases == 0, $sformatf("search: every phase locks at period %0d", period_list[k]));
      check(worst_error <= 1, $sformatf("search: error within one fine step at period %0d", period_list[k]));
      check(worst_cycles <= LOCK_LIMIT, $sformatf("search: lock time within %0d cycles at period %0d",
                                                   LOCK_LIMIT, period_list[k]));
    end

    cases++;

    // carry up and down from preset codes
    period = SEARCH_PERIOD; base = 0;
    target = 100; reset_dut(); run_until_settled(100, cycles);
    target = 72;
    preset_load(5, 15);
    wait_for_track();
    check(coarse_code() == 5 && fine_code() == 15, "carry up: preset codes loaded");
    wait_for_change();
    check(coarse_code() == 6 && fine_code() == 6, "carry up: coarse 5 fine 15 steps to coarse 6 fine 6");
    hold_cycles = 0;
    while (!dut.fine_eval && hold_cycles < 10) begin
      @(posedge clk);
      #3 hold_cycles++;
    end
    check(hold_cycles == 2 && fine_code() == 6,
          $sformatf("carry up: the decision after the carry is dropped, next acts %0d edges later", hold_cycles));
    run_until_settled(100, cycles);
    check(locked && (line_delay() == 71 || line_delay() == 72), "carry up: locks at delay 71 or 72");

    target = 55;
    preset_load(5, 3);
    wait_for_track();
    check(coarse_code() == 5 && fine_code() == 3, "carry down: preset codes loaded");
    wait_for_change();
    check(coarse_code() == 4 && fine_code() == 12, "carry down: coarse 5 fine 3 steps to coarse 4 fine 12");
    run_until_settled(100, cycles);
    check(locked && (line_delay() == 54 || line_delay() == 55), "carry down: locks at delay 54 or 55");

    cases++;

    // early run limit: codes 2 to 15 early (14) and the late run after the turn cut by the top
    // code still lock; codes 2 to 16 early (15) raise fail
    period = 280; base = 0; target = 172;
    reset_dut(); run_until_settled(100, cycles);
    check(locked && !fail, "early run: 14 early decisions then a turn locks");
    period = 300; target = 182;
    reset_dut(); run_until_settled(100, cycles);
    check(fail && !locked && coarse_code() <= 18, "early run: a 15th early decision raises fail");

    cases++;

    // half period after the first turn: nine and ten late codes lock, eleven raise fail
    period = 0; base = 0; target = 0; fail_cases = 0; locked_cases = 0;
    foreach (period_list[k]) begin
      period = period_list[k];
      for (int phase = 0; phase < period; phase += 7) begin
        target = phase;
        reset_dut(); run_until_settled(100, cycles);
        if (fail) fail_cases++;
      end
    end
    check(fail_cases == 0, $sformatf("half period: %0d searches at periods of 120 to 180 fail", fail_cases));
    period = 200; target = 137;
    reset_dut(); run_until_settled(100, cycles);
    check(locked && !fail, "half period: ten late codes after the turn lock");
    period = 220; target = 137;
    reset_dut(); run_until_settled(100, cycles);
    check(fail && !locked && coarse_code() == 24, "half period: an eleventh late code raises fail");

    cases++;

    // 300 MHz at ff: a period of 292 tenths of t_d (3.33 ns at 114 ps), every minimum loop delay
    // from 163 to 230 tenths (1.9 to 2.6 ns), fails on the late half period after the first turn
    period = 292; target = 0; fail_cases = 0; locked_cases = 0;
    for (int offset = 163; offset <= 230; offset++) begin
      base = offset;
      reset_dut(); run_until_settled(100, cycles);
      if (fail) fail_cases++;
      if (locked) locked_cases++;
    end
    check(fail_cases == 68 && locked_cases == 0, $sformatf("300 MHz at ff: %0d of 68 loop delays fail, %0d lock",
                                                          fail_cases, locked_cases));
    base = 0;

    cases++;

    // target beyond the range
    target = 1000;
    reset_dut(); run_until_settled(100, cycles);
    check(fail && !locked, "beyond range: fail raised");
    read_reg(3'd1, data); check(data == {1'b0, S_FAIL, 4'b0010}, "beyond range: status shows fail");
    code_before = coarse_code();
    repeat (10) @(posedge clk);
    #3 check(fail && coarse_code() == code_before, "beyond range: fail holds");

    cases++;

    // a period of 476 tenths of t_d (5.4 ns, 184 MHz, at ff's t_d of 114 ps on vdd_line), every
    // minimum loop delay from 163 to 291 tenths (1.9 to 3.3 ns)
    period = 476; target = 0; fail_cases = 0; locked_cases = 0;
    for (int offset = 163; offset <= 291; offset++) begin
      base = offset;
      reset_dut(); run_until_settled(100, cycles);
      if (fail) fail_cases++;
      if (locked) locked_cases++;
    end
    check(fail_cases == 129 && locked_cases == 0, $sformatf("slow reference: %0d of 129 loop delays fail, %0d lock",
                                                            fail_cases, locked_cases));

    cases++;

    // top code with every decision late
    period = 0; target = 0; base = 0;
    reset_dut();
    cycles = 0;
    while (coarse_code() != STAGES - 1 && cycles < 100) begin
      @(posedge clk);
      #3 cycles++;
    end
    cycles = 0;
    while (!fail && cycles < 10) begin
      @(posedge clk);
      #3 cycles++;
    end
    check(fail && cycles == 2, $sformatf("top code: fail %0d cycles after reaching the top, all late", cycles));

    cases++;

    // top code without a turn (late up to code 15, early above)
    period = 400; target = 0; base = 30;
    reset_dut(); run_until_settled(100, cycles);
    coarse_at_fail = coarse_code();
    check(fail && !locked && coarse_at_fail == STAGES - 1, "top code: fail at the top code without a turn");

    cases++;

    // drift past the top restarts the search
    period = 180; base = 0; target = 264;
    reset_dut(); run_until_settled(100, cycles);
    preset_load(25, 9);
    wait_for_track();
    seen = 1'b0;
    for (int i = 0; i < 24 && !seen; i++) begin
      @(posedge clk);
      #3 target++;
      if (coarse_code() == 0) seen = 1'b1;
    end
    check(seen && !fail, "drift up: a step past the top restarts at coarse 0");
    run_until_settled(100, cycles);
    check(locked && phase_error() <= 1 && phase_error() >= -1, "drift up: relocks one period lower");

    cases++;

    // drift past the bottom restarts the search
    target = 12;
    preset_load(0, 9);
    wait_for_track();
    seen = 1'b0;
    locked_seen = 1'b0;
    for (int i = 0; i < 30 && !seen; i++) begin
      @(posedge clk);
      #3 target--;
      if (dut.state == S_START) seen = 1'b1;
    end
    check(seen && !fail, "drift down: a step past the bottom restarts the search");
    run_until_settled(100, cycles);
    check(locked && phase_error() <= 1 && phase_error() >= -1, "drift down: relocks one period higher");
    check(coarse_code() > 10, "drift down: lock found by a new search");

    cases++;

    // preset load from lock, with clamping
    period = SEARCH_PERIOD; base = 0; target = 137;
    reset_dut(); run_until_settled(100, cycles);
    target = 92;
    write_reg(3'd5, 8'd8);
    write_reg(3'd6, 8'd11);
    code_before = coarse_code(); fine_before = fine_code();
    @(negedge clk);
    reg_addr = 3'd0; reg_wdata = 8'h59; reg_we = 1'b1;
    @(posedge clk);
    #3 reg_we = 1'b0;
    check(!locked, "preset: locked falls on the load");
    hold_cycles = 0;
    while (coarse_code() == code_before && fine_code() == fine_before && hold_cycles < 20) begin
      @(posedge clk);
      #3 hold_cycles++;
    end
    check(hold_cycles == DRAIN, $sformatf("preset: codes held %0d cycles after locked fell", hold_cycles));
    check(coarse_code() == 8 && fine_code() == 11, "preset: coarse 8, fine 11 loaded");
    seen = 1'b0;
    cycles = 0;
    while (!locked && !fail && cycles < 100) begin
      @(posedge clk);
      #3 cycles++;
      if (dut.state == S_SEARCH || coarse_code() == 0) seen = 1'b1;
    end
    check(locked && !seen && (line_delay() == 91 || line_delay() == 92), "preset: tracks to lock without a search");
    preset_load(40, 20);
    wait_for_track();
    check(coarse_code() == STAGES - 1 && fine_code() == 15, "preset: codes above the range clamp to the top");
    preset_load(3, 1);
    wait_for_track();
    check(coarse_code() == 3 && fine_code() == 3, "preset: fine below the loop range clamps to 3");

    cases++;

    // drain after relock
    target = 137;
    reset_dut(); run_until_settled(100, cycles);
    code_before = coarse_code(); fine_before = fine_code();
    @(negedge clk);
    reg_addr = 3'd0; reg_wdata = 8'h53; reg_we = 1'b1;
    @(posedge clk);
    #3 reg_we = 1'b0;
    check(!locked, "relock: locked falls on the write");
    hold_cycles = 0;
    while (coarse_code() == code_before && fine_code() == fine_before && hold_cycles < 20) begin
      @(posedge clk);
      #3 hold_cycles++;
    end
    check(hold_cycles == DRAIN, $sformatf("relock: codes held %0d cycles after locked fell", hold_cycles));
    check(coarse_code() == 0 && fine_code() == 3, "relock: search restarts from coarse 0 fine 3");
    run_until_settled(100, cycles);
    check(locked && coarse_code() == 12 && fine_code() == 12, "relock: locks again at the same codes");

    cases++;

    // enable low holds the codes, enable high searches again
    write_reg(3'd0, 8'h50);
    code_before = coarse_code(); fine_before = fine_code();
    target = 40;
    repeat (12) @(posedge clk);
    #3 check(!locked && coarse_code() == code_before && fine_code() == fine_before, "enable: low holds codes");
    read_reg(3'd1, data); check(data[6:4] == S_IDLE, "enable: state idle");
    write_reg(3'd0, 8'h51);
    run_until_settled(100, cycles);
    check(locked && (line_delay() == 39 || line_delay() == 40), "enable: high searches and locks again");

    cases++;

    // lock indicator on scripted decisions
    period = 0; base = 0; target = 137;
    scripted = 1'b1;
    check_decisions(4'b0101, 3, 1'b1, 9, 9, "lock indicator: U D U locks without the third step");
    check_decisions(4'b0010, 3, 1'b1, 9, 8, "lock indicator: D U D locks without the third step");
    check_decisions(4'b1100, 4, 1'b1, 10, 9, "lock indicator: U U D D locks at its middle code, L below it");
    check_decisions(4'b0011, 4, 1'b1, 8, 8, "lock indicator: D D U U locks at its middle code, L at it");
    check_decisions(4'b1110, 4, 1'b0, 11, 0, "lock indicator: U U U D does not lock");
    check_decisions(4'b1001, 4, 1'b0, 9, 0, "lock indicator: U D D U does not lock on the pairs rule");
    scripted = 1'b0;

    cases++;

    // monitor: G - L = 0 with the loop frozen at L, W = 2
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd1);
    check(locked && coarse_code() == 12 && fine_code() == 13 && loop_early_code() == 13,
          "calibration: loop frozen at L = 13 (U D U)");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == -16 && applied_within(applied, 0.5),
          $sformatf("calibration: F = L reads %0d/32 for -0.3 applied", reading_value()));
    read_reg(3'd4, data); check(data == 8'hf0, "calibration: reading register -16");
    read_reg(3'd1, data); check(data == {1'b0, S_LOCKED, 4'b1001}, "calibration: status locked, reading valid");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected, "calibration: second reading");
    check(enable_rise_cycle - lock_rise_cycle == 1,
          $sformatf("monitor: mon_en rises %0d cycles after locked", enable_rise_cycle - lock_rise_cycle));
    check(segments(1, 13) == "13:6 14:4 11:2 12:2 13:2 14:2 15:2 off:86 11:4 12:2 13:2 14:2 15:2",
          {"calibration: G - L = 0 walks 13, 14 and reads 11 to 15: ", segments(1, 13)});
    check(bursts_match(12, 86), "duty: W = 2, on 12 and off 86 cycles at the smallest gap");
    $display("      monitor at W = 2: calibration %0d cycles, reading %0d cycles (%0d after calibration), idle %0d cycles",
             segment_length[1] + segment_length[2], burst_high, 5 * 2, burst_low);

    cases++;

    // monitor: G - L = 0 with the loop frozen at L + 1
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(12, 15, 4'd1);
    check(locked && fine_code() == 14 && loop_early_code() == 13, "calibration: loop frozen at L + 1 = 14 (D U D)");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == 16 && applied_within(applied, 0.5),
          $sformatf("calibration: F = L + 1 reads %0d/32 for 0.7 applied", reading_value()));
    check(segments(1, 7) == "13:6 14:4 12:2 13:2 14:2 15:2 16:2",
          {"calibration: F = L + 1 walks from L and reads 12 to 16: ", segments(1, 7)});

    cases++;

    // monitor: copy one step early, G - L = 1
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = -1.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd1);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == -16,
          $sformatf("calibration: G - L = 1 reads %0d/32 for -0.3 applied", reading_value()));
    check(segments(1, 8) == "13:6 14:4 15:4 12:2 13:2 14:2 15:2 16:2",
          {"calibration: G - L = 1 walks 13 to 15 and reads 12 to 16: ", segments(1, 8)});

    cases++;

    // monitor: copy one step late, G - L = -1
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 1.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd1);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == -16,
          $sformatf("calibration: G - L = -1 reads %0d/32 for -0.3 applied", reading_value()));
    check(segments(1, 7) == "13:6 12:4 10:2 11:2 12:2 13:2 14:2",
          {"calibration: G - L = -1 walks down to 12 and reads 10 to 14: ", segments(1, 7)});

    cases++;

    // monitor: a tie at L counts as early, W = 2 with dither
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.1; copy_skew = 0.0; dither = 1'b1;
    monitor_lock(12, 11, 4'd1);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == 0 && applied_within(applied, 0.5),
          $sformatf("calibration: tie at L reads %0d/32 for -0.1 applied", reading_value()));
    check(segments(1, 3) == "13:6 14:4 11:2", {"calibration: one early decision of two at L walks up: ", segments(1, 3)});
    dither = 1'b0;

    cases++;

    // monitor: pair across a carry up, frozen at L
    monitor_setup(4'd1, 8'd7);
    target = 69; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(5, 13, 4'd1);
    check(locked && coarse_code() == 6 && fine_code() == 5 && loop_early_code() == 5,
          "carry: U at coarse 5 fine 15, D at 6/6, U at 6/5 freezes at L = 5");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == -16, "carry: frozen at L reads -16/32 for -0.3");
    check(segments(1, 7) == "5:6 6:4 3:2 4:2 5:2 6:2 7:2", {"carry: L = 5 at coarse 6: ", segments(1, 7)});

    cases++;

    // monitor: pair across a carry down, frozen at L + 1
    monitor_setup(4'd1, 8'd7);
    target = 46; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(4, 4, 4'd1);
    check(locked && coarse_code() == 3 && fine_code() == 13 && loop_early_code() == 12,
          "carry: D at coarse 4 fine 3, U at 3/12, D at 3/13 freezes at L + 1 = 13");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == 16, "carry: frozen at L + 1 reads 16/32 for 0.7");
    check(segments(1, 7) == "12:6 13:4 11:2 12:2 13:2 14:2 15:2", {"carry: L = 12 at coarse 3: ", segments(1, 7)});

    cases++;

    // monitor: W = 256 with a uniform dither, errors before and after calibration
    monitor_setup(4'd8, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 0.0; dither = 1'b1;
    monitor_lock(12, 11, 4'd8);
    worst_reading = 0.0;
    wait_evaluation(4000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: residual -0.3 before calibration");
    check(segments(1, 2) == "13:260 14:258", {"W = 256: calibration 13, 14: ", segments(1, 2)});
    $display("      monitor at W = 256: calibration %0d cycles", segment_length[1] + segment_length[2]);
    foreach (drifts[i]) begin
      set_applied(drifts[i]);
      wait_evaluation(12000, seen, expected, applied);
      check_dithered(seen, expected, applied, $sformatf("W = 256: %0.1f applied after calibration", drifts[i]));
      check(locked && !lol, $sformatf("W = 256: no lol at %0.1f", drifts[i]));
    end
    check(bursts_match(1282, 8976), "duty: W = 256, on 1282 and off 8976 cycles at the smallest gap");
    $display("      monitor at W = 256: reading %0d cycles, idle %0d cycles", burst_high, burst_low);

    set_applied(2.1);
    wait_evaluation(12000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: 2.1 applied");
    check(lol && !locked, "W = 256: lol at 2.1");
    run_until_settled(100, cycles);
    check(locked && !lol, "W = 256: relocked after 2.1, lol cleared");
    wait_evaluation(12000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: residual after relock");
    set_applied(-2.1);
    wait_evaluation(12000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: -2.1 applied");
    check(lol && !locked, "W = 256: lol at -2.1");
    $display("      W = 256: largest |R - applied| %0.4f step", worst_reading);

    cases++;

    // monitor: W = 256 with the copy one step early and the loop at L + 1
    monitor_setup(4'd8, 8'd7);
    target = 137; fraction = 0.2; copy_skew = -1.0; dither = 1'b1;
    monitor_lock(12, 15, 4'd8);
    check(locked && fine_code() == 14 && loop_early_code() == 13, "W = 256: frozen at L + 1 with G - L = 1");
    wait_evaluation(6000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: G - L = 1, residual 0.8 at L + 1");
    set_applied(-1.2);
    wait_evaluation(12000, seen, expected, applied);
    check_dithered(seen, expected, applied, "W = 256: G - L = 1, -1.2 applied");

    cases++;

    // lol at +2 and -2, W = 2
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd1);
    wait_evaluation(200, seen, expected, applied);
    target = 135;  // 1.7 applied, reads 1.5
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == 48 && expected == 48 && locked && !lol, "lol: 1.7 applied reads 1.5, no lol");
    target = 134;  // 2.7 applied, reads 2.5
    code_before = coarse_code(); fine_before = fine_code();
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == 80 && expected == 80, "lol: 2.7 applied reads 2.5");
    check(lol && !locked, "lol: raised with locked cleared at +2.5");
    hold_cycles = 0;
    while (coarse_code() == code_before && fine_code() == fine_before && hold_cycles < 20) begin
      @(posedge clk);
      #3 hold_cycles++;
    end
    check(hold_cycles == DRAIN, $sformatf("lol: codes held %0d cycles, then fine tracking resumes", hold_cycles));
    check(line_delay() == 136 && dut.state == S_TRACK && lol, "lol: one step down, lol held while tracking");
    read_reg(3'd1, data); check(data == {1'b0, S_TRACK, 4'b1100}, "lol: status lol and reading valid, tracking");
    run_until_settled(100, cycles);
    check(locked && !lol && (line_delay() == 134 || line_delay() == 135), "lol: relocked, lol cleared");
    read_reg(3'd1, data); check(data == {1'b0, S_LOCKED, 4'b0001}, "lol: status after relock, reading not valid");
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && !lol, "lol: reading after relock");
    target = 137;  // -2.3 or less applied
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == -80 && lol && !locked, "lol: raised at -2.5");
    run_until_settled(100, cycles);
    check(locked && !lol, "lol: relocked after -2.5");

    // lol at exactly R = 2 (one early decision of ten)
    dither = 1'b1;
    wait_evaluation(200, seen, expected, applied);
    set_applied(1.9);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == 64 && expected == 64 && lol && !locked,
          $sformatf("lol: raised at exactly 2.0 (reads %0d/32, expected %0d/32, applied %0.2f)",
                    reading_value(), expected, applied));

    cases++;

    // relock clears lol
    write_reg(3'd0, 8'h17);
    check(!lol, "lol: relock request clears lol");
    dither = 1'b0;

    cases++;

    // duty at W = 8 with a gap written as 0, and gap 9 at W = 2
    monitor_setup(4'd3, 8'd0);
    target = 137; fraction = 0.3; copy_skew = 0.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd3);
    wait_evaluation(400, seen, expected, applied);
    wait_evaluation(800, seen, expected, applied);
    check(seen && reading_value() == expected, "duty: W = 8 readings");
    check(bursts_match(42, 296), "duty: W = 8, on 42 and off 296 cycles with gap 0 stored as 7");
    $display("      monitor at W = 8: calibration %0d cycles, reading %0d cycles, idle %0d cycles",
             segment_length[1] + segment_length[2], burst_high, burst_low);
    monitor_setup(4'd1, 8'd9);
    monitor_lock(12, 11, 4'd1);
    wait_evaluation(200, seen, expected, applied);
    wait_evaluation(400, seen, expected, applied);
    check(bursts_match(12, 110), "duty: W = 2, off 110 cycles at gap 9");

    cases++;

    // window code taken at each evaluation
    monitor_setup(4'd1, 8'd7);
    monitor_lock(12, 11, 4'd1);
    write_reg(3'd0, 8'h35);
    wait_evaluation(200, seen, expected, applied);
    window = 8;
    wait_evaluation(800, seen, expected, applied);
    check(seen && reading_value() == expected, "window: reading at the new window");
    check(segments(1, 14) == "13:6 14:4 11:2 12:2 13:2 14:2 15:2 off:296 11:10 12:8 13:8 14:8 15:8",
          {"window: change during calibration takes effect at the evaluation: ", segments(1, 14)});

    cases++;

    // monitor enable cleared in a reading, then set again
    monitor_setup(4'd3, 8'd7);
    monitor_lock(12, 11, 4'd3);
    repeat (30) @(posedge clk);
    write_reg(3'd0, 8'h31);
    @(posedge clk);
    #3 check(!mon_en && locked && !dut.reading_valid, "monitor enable: cleared in a reading stops the copy");
    repeat (40) @(posedge clk);
    #3 check(!mon_en && !dut.reading_valid, "monitor enable: copy stays off");
    start_recording();
    write_reg(3'd0, 8'h35);
    wait_evaluation(400, seen, expected, applied);
    check(seen && reading_value() == expected, "monitor enable: set again calibrates and reads");
    check(segments(1, 2) == "13:12 14:10", {"monitor enable: calibration starts again at L: ", segments(1, 2)});

    cases++;

    // calibration with no turn inside codes 0 to 18
    monitor_setup(4'd1, 8'd7);
    target = 137; fraction = 0.3; copy_skew = 25.0; dither = 1'b0;
    monitor_lock(12, 11, 4'd1);
    wait_halted(200, seen);
    check(seen && segment_code[segment_code.size() - 1] == 0, "range: copy late everywhere walks down to 0 and halts");
    read_reg(3'd1, data); check(data == {1'b1, S_LOCKED, 4'b0001}, "range: status bit 7 set, locked, no lol");
    repeat (50) @(posedge clk);
    #3 check(!mon_en && locked && !lol && !dut.reading_valid, "range: copy stays off, no reading, no lol");
    copy_skew = -25.0;
    monitor_setup(4'd1, 8'd7);
    monitor_lock(12, 11, 4'd1);
    wait_halted(200, seen);
    check(seen && segment_code[segment_code.size() - 1] == 18, "range: copy early everywhere walks up to 18 and halts");
    copy_skew = 0.0;
    write_reg(3'd0, 8'h11);
    write_reg(3'd0, 8'h15);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && dut.reading_valid, "range: monitor enable written again recovers");

    // taps past code 0 and 18
    monitor_setup(4'd1, 8'd7);
    target = 57; fraction = 0.5; copy_skew = 2.0;
    monitor_lock(5, 3, 4'd1);
    check(locked && fine_code() == 3 && loop_early_code() == 3, "range: loop frozen at L = 3");
    wait_halted(200, seen);
    check(seen && segments(1, 3) == "3:6 2:4 1:4", {"range: G = 1 puts a tap below 0 and halts: ", segments(1, 3)});
    copy_skew = 1.0;
    write_reg(3'd0, 8'h11);
    write_reg(3'd0, 8'h15);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == -16, "range: G = 2 reads taps 0 to 4");
    monitor_setup(4'd1, 8'd7);
    target = 68; fraction = 0.5; copy_skew = -2.0;
    monitor_lock(5, 15, 4'd1);
    check(locked && fine_code() == 15 && loop_early_code() == 14, "range: loop frozen at L + 1 = 15");
    wait_halted(200, seen);
    check(seen, "range: G = 16 puts a tap above 18 and halts");
    copy_skew = -1.0;
    write_reg(3'd0, 8'h11);
    write_reg(3'd0, 8'h15);
    wait_evaluation(200, seen, expected, applied);
    check(seen && reading_value() == expected && expected == 16, "range: G = 15 reads taps 14 to 18");
    copy_skew = 0.0;

    cases++;

    // the copy model's wrong filling decisions and x while off
    check(unknown_errors == 0, "dropped decisions: no x from the copy while off reached an output");

    cases++;

    // running checks
    check(unknown_errors == 0, "all runs: no unknown output after reset");
    check(onehot_errors == 0, "all runs: selects one-hot");
    check(mirror_errors == 0, "all runs: the copy's switches move only at an edge that leaves mon_en high");
    check(enable_errors == 0, "all runs: mon_en never high while locked is low");
    check(copy_code_errors == 0, "all runs: copy switches always a code from 0 to 18");
    check(drain_errors == 0 && drain_events > 0,
          $sformatf("all runs: codes move only %0d cycles after locked falls (%0d cases)", DRAIN, drain_events));
    check(step_errors == 0 && steps > 0, $sformatf("all runs: every fine action moves one step (%0d)", steps));
    check(spacing_errors == 0, "all runs: fine counter acts every third cycle");
    check(gray_errors == 0, "all runs: Gray code changes one bit a step");
    check(search_fine_errors == 0 && search_cycles > 0,
          $sformatf("all runs: the search steps at fine code 3 (%0d of %0d cycles off)", search_fine_errors,
                    search_cycles));

    if (failed != 0) $fatal(0);
    $finish;
  end

  // a hung case ends the run as a failure
  initial begin
    #10ms;
    check(1'b0, "watchdog: bench did not finish");
    $fatal(0);
  end

  final begin
    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknown_bits);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
  end

  // monitor helpers
  task automatic start_recording();
    segment_code.delete();
    segment_length.delete();
    run_code          = -2;
    run_length        = 0;
    lock_rise_cycle   = -1;
    enable_rise_cycle = -1;
    recording         = 1'b1;
  endtask

  // Icarus returns an empty string from a conditional of strings, so each
  // case assigns its own.
  function automatic string segments(input int first, input int count);
    string text;
    text = "";
    for (int i = first; i < first + count && i < segment_code.size(); i++) begin
      if (segment_code[i] == OFF_MARK) text = $sformatf("%s off:%0d", text, segment_length[i]);
      else                             text = $sformatf("%s %0d:%0d", text, segment_code[i], segment_length[i]);
    end
    return text.substr(1, text.len() - 1);
  endfunction

  // the second on burst and the off run before it, from the recording

  function automatic bit bursts_match(input int high, input int low);
    int i = 1;
    while (i < segment_code.size() && segment_code[i] != OFF_MARK) i++;
    if (i >= segment_code.size()) return 1'b0;
    burst_low  = segment_length[i];
    burst_high = 0;
    i++;
    while (i < segment_code.size() && segment_code[i] != OFF_MARK) begin
      burst_high += segment_length[i];
      i++;
    end
    return burst_high == high && burst_low == low && 4 * burst_high <= burst_high + burst_low;
  endfunction

  // reset, then gap and control with the monitor on
  task automatic monitor_setup(input logic [3:0] window_code, input logic [7:0] gap);
    reset_dut();
    repeat (2) @(posedge clk);
    write_reg(3'd7, gap);
    write_reg(3'd0, {window_code, 4'b0101});
    window = 1 << window_code;
  endtask

  task automatic monitor_lock(input int coarse, input int fine, input logic [3:0] window_code);
    int cycles;
    preset_load(coarse, fine, {window_code, 4'b0101});
    start_recording();
    run_until_settled(100, cycles);
  endtask

  // the loop's last early code, as a copy code of the present coarse code
  function automatic int loop_early_code();
    int code = -10;
    while (code < 30 && wrapped(base + 10 * coarse_code() + code + 5 - target - fraction) < 0.0) code++;
    return code;
  endfunction

  // the copy's last early code, W decisions a code on a majority, with a tie
  // early at L and below
  function automatic int copy_early_code();
    int last = -1, count, loop_code;
    loop_code = loop_early_code();
    for (int code = 0; code <= 18; code++) begin
      count = 0;
      for (int j = 0; j < window; j++) count += copy_early_at(code, j);
      if (2 * count > window || (2 * count == window && code <= loop_code)) last = code;
    end
    return last;
  endfunction

  // R * 32 over the taps around F + (G - L), truncated toward zero, with
  // G - L as the model stood at calibration
  function automatic int expected_reading();
    int centre, count = 0, balance, magnitude;
    centre = fine_code() + calibrated_offset;
    for (int k = -2; k <= 2; k++)
      for (int j = 0; j < window; j++) count += copy_early_at(centre + k, j);
    balance   = 5 * window - 2 * count;
    magnitude = (balance < 0 ? -balance : balance) * 16 / window;
    return balance < 0 ? -magnitude : magnitude;
  endfunction

  function automatic int reading_value();
    return int'($signed(dut.reading));
  endfunction

  function automatic bit applied_within(input real value, input real limit);
    real difference;
    difference = reading_value() / 32.0 - value;
    return difference <= limit + 1.0 / 32 && -difference <= limit + 1.0 / 32;
  endfunction

  // moves the balance so that the frozen output is this many steps late
  task automatic set_applied(input real value);
    real balance;
    balance  = line_delay() - value;
    target   = $rtoi($floor(balance));
    fraction = balance - target;
  endtask

  // waits for the next evaluation, keeps the expected reading and the applied
  // error of that cycle, and returns just after it
  task automatic wait_evaluation(input int limit, output bit seen, output int expected, output real applied);
    int guard = 0;
    seen = 1'b0;
    expected = 0;
    applied = 0.0;
    while (!seen && guard < limit) begin
      @(posedge clk);
      #3 guard++;
      if (dut.monitor == M_EVALUATE && dut.slot == 8'd0) begin
        seen     = 1'b1;
        expected = expected_reading();
        applied  = line_delay() - target - fraction;
      end
    end
    @(posedge clk);
    #3;
  endtask

  task automatic wait_halted(input int limit, output bit seen);
    int guard = 0;
    while (dut.monitor != M_HALTED && guard < limit) begin
      @(posedge clk);
      #3 guard++;
    end
    seen = dut.monitor == M_HALTED;
  endtask

  // a dithered reading is the applied error within 1/W and the truncation
  task automatic check_dithered(input bit seen, input int expected, input real applied, input string name);
    real difference;
    difference = reading_value() / 32.0 - applied;
    if (difference < 0.0) difference = -difference;
    if (seen && difference > worst_reading) worst_reading = difference;
    check(seen && reading_value() == expected && difference <= 1.0 / 32 + 1.0 / window + 1e-6,
          $sformatf("%s: reads %0d/32, expected %0d/32, applied %0.3f", name, reading_value(), expected, applied));
  endtask

  // decisions from the oldest (bit 2) after a preset at coarse 10, fine 9
  // count scripted decisions from 10/9, oldest in the highest bit; L is checked only on a lock
  task automatic check_decisions(input logic [3:0] decisions, input int count, input logic lock, input int fine,
                                 input int early_code, input string name);
    script_up = decisions[count-1];
    preset_load(10, 9);
    wait_for_track();
    for (int i = count - 1; i >= 0; i--) begin
      script_up = decisions[i];
      wait_for_evaluation();
    end
    @(posedge clk);
    #3 check(locked == lock && coarse_code() == 10 && fine_code() == fine
             && (!lock || int'(dut.loop_early_code) == early_code), name);
  endtask

  task automatic wait_for_track();
    int guard = 0;
    while (dut.state != S_TRACK && guard < 20) begin
      @(posedge clk);
      #3 guard++;
    end
  endtask

  task automatic wait_for_change();
    int coarse = coarse_code(), fine = fine_code(), guard = 0;
    while (coarse_code() == coarse && fine_code() == fine && guard < 10) begin
      @(posedge clk);
      #3 guard++;
    end
  endtask

  // returns just after the edge at which the fine counter acted
  task automatic wait_for_evaluation();
    int guard = 0;
    do begin
      @(posedge clk);
      #0.5 guard++;
    end while (!dut.fine_eval && guard < 10);
    @(posedge clk);
    #0.5;
  endtask

endmodule
