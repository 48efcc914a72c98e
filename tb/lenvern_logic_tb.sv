// Self-checking testbench of lenvern_logic around a phase model of the loop
`timescale 1ns/100ps

module lenvern_logic_tb;

  localparam int STAGES     = 26;
  localparam int DRAIN      = 4;
  localparam int LOCK_LIMIT = 64;  // logic cycles, 512 reference cycles

  // status state field
  localparam logic [2:0] S_IDLE = 3'd0, S_START = 3'd1, S_SEARCH = 3'd3, S_TRACK = 3'd4,
                         S_LOCKED = 3'd5, S_FAIL = 3'd6;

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

  lenvern_logic #(.COARSE_STAGES(STAGES), .DRAIN_CYCLES(DRAIN)) dut (.*);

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
  // way, as the detector sees it.
  int  period = 0;
  int  target = 0;
  int  base = 0;
  bit  driven = 1'b0;
  bit  scripted = 1'b0;
  bit  script_up = 1'b0;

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

  // The decision on the code in force reaches the logic at the next edge. In
  // scripted mode the decision that the fine counter will act on is script_up
  // and the ignored one is its opposite.
  always @(posedge clk) begin
    #1;
    if (driven) begin
      if (!scripted) early <= phase_error() < 0;
      else if (dut.state == S_TRACK && !dut.act && dut.hold == 0) early <= script_up;
      else early <= !script_up;
      mon_early <= !mon_early;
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
  int  previous_coarse = 0, previous_fine = 9, previous_delay = 0;
  bit  previous_locked = 1'b0;
  logic [2:0] previous_state = S_START;
  logic [3:0] previous_gray = 4'd0;
  logic [3:0] gray_change;
  logic [58:0] outputs;

  // Icarus misreads $isunknown and $countones of an expression, so they are
  // given variables only.
  function automatic logic [58:0] all_outputs();
    return {reg_rdata, locked, fail, lol, coarse_sel, fine_swa, fine_swb, mon_swa, mon_swb};
  endfunction

  function automatic int unknown_count(input logic [58:0] value);
    int count = 0;
    for (int i = 0; i < 59; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  always @(posedge clk) begin
    #2;
    cycle++;
    if (rst_n) begin
      outputs = all_outputs();
      if ($isunknown(outputs)) unknown_errors++;
      if (!$onehot(coarse_sel) || !$onehot(fine_swa) || !$onehot(fine_swb)) onehot_errors++;
      if (mon_swa !== fine_swa || mon_swb !== fine_swb) mirror_errors++;

      if (coarse_code() != previous_coarse || fine_code() != previous_fine) begin
        if (previous_locked || low_count < DRAIN) drain_errors++;
        if (low_count >= DRAIN && low_count < DRAIN + 4) drain_events++;
        if (previous_state == S_TRACK) begin
          steps++;
          if (line_delay() - previous_delay != 1 && line_delay() - previous_delay != -1) step_errors++;
          if (cycle - last_fine_change < 2) spacing_errors++;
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

  task automatic preset_load(input int coarse, input int fine);
    write_reg(3'd5, 8'(coarse));
    write_reg(3'd6, 8'(fine));
    write_reg(3'd0, 8'h59);
  endtask

  // tests
  int period_list[3] = '{120, 180, 250};
  bit pairs[8] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
  logic [7:0] data;
  int cycles, worst_cycles, worst_error, unlocked_cases;
  int coarse_at_fail, fail_cases, locked_cases;
  bit seen, locked_seen;
  int code_before, fine_before, hold_cycles;

  initial begin
    // reset, with unknown decisions while held
    early     = 1'bx;
    mon_early = 1'bx;
    repeat (3) @(posedge clk);
    #1 outputs = all_outputs();
    unknown_bits += unknown_count(outputs);
    check(!$isunknown(outputs), "reset: every output known while reset is held");
    check(coarse_sel == STAGES'(1) && fine_code() == 9 && !locked && !fail && !lol && reg_rdata == 8'd0,
          "reset: coarse 0, fine 9, status low");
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
    read_reg(3'd0, data); check(data == 8'h51, "registers: control resets to enable, window 5");
    read_reg(3'd5, data); check(data == 8'd0, "registers: preset coarse resets to 0");
    read_reg(3'd6, data); check(data == 8'd9, "registers: preset fine resets to 9");
    read_reg(3'd4, data); check(data == 8'd0, "registers: monitor reads 0");
    read_reg(3'd7, data); check(data == 8'd0, "registers: address 7 reads 0");
    write_reg(3'd5, 8'd17); read_reg(3'd5, data); check(data == 8'd17, "registers: preset coarse write");
    write_reg(3'd6, 8'd12); read_reg(3'd6, data); check(data == 8'd12, "registers: preset fine write");
    write_reg(3'd2, 8'd7);  write_reg(3'd4, 8'd9);
    read_reg(3'd4, data); check(data == 8'd0, "registers: monitor ignores writes");
    write_reg(3'd0, 8'h37); read_reg(3'd0, data); check(data == 8'h35, "registers: control reads back, relock clears");
    write_reg(3'd0, 8'h51);

    cases++;

    // search from reset to lock at a mid point
    period = 0; target = 137; base = 0;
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
    period = 0; base = 0;
    target = 100; reset_dut(); run_until_settled(100, cycles);
    target = 72;
    preset_load(5, 15);
    wait_for_track();
    check(coarse_code() == 5 && fine_code() == 15, "carry up: preset codes loaded");
    wait_for_change();
    check(coarse_code() == 6 && fine_code() == 6, "carry up: coarse 5 fine 15 steps to coarse 6 fine 6");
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

    // early run limit, exactly 14 early decisions still lock
    period = 0; base = 0; target = 150;
    reset_dut(); run_until_settled(100, cycles);
    check(locked && !fail, "early run: 14 early decisions then a turn locks");
    target = 155;
    reset_dut(); run_until_settled(100, cycles);
    check(fail && !locked && coarse_code() <= 16, "early run: a 15th early decision raises fail");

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

    // 300 MHz at ff (476 tenths of t_d), every minimum loop delay from 1.14 to 2.04 ns
    period = 476; target = 0; fail_cases = 0; locked_cases = 0;
    for (int offset = 163; offset <= 291; offset++) begin
      base = offset;
      reset_dut(); run_until_settled(100, cycles);
      if (fail) fail_cases++;
      if (locked) locked_cases++;
    end
    check(fail_cases == 129 && locked_cases == 0, $sformatf("300 MHz: %0d of 129 loop delays fail, %0d lock",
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
    period = 0; base = 0; target = 137;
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
    check(coarse_code() == 0 && fine_code() == 9, "relock: search restarts from coarse 0");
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
    script_up = pairs[0];
    preset_load(10, 9);
    wait_for_track();
    foreach (pairs[i]) begin
      script_up = pairs[i];
      wait_for_evaluation();
    end
    #3 check(!locked && coarse_code() == 10 && fine_code() == 9, "lock indicator: U U D D repeated never locks");
    check_sequence(3'b101, "lock indicator: U D U locks without the third step");
    check_sequence(3'b010, "lock indicator: D U D locks without the third step");
    scripted = 1'b0;

    cases++;

    // running checks
    check(unknown_errors == 0, "all runs: no unknown output after reset");
    check(onehot_errors == 0, "all runs: selects one-hot");
    check(mirror_errors == 0, "all runs: monitor copy follows the loop code");
    check(drain_errors == 0 && drain_events > 0,
          $sformatf("all runs: codes move only %0d cycles after locked falls (%0d cases)", DRAIN, drain_events));
    check(step_errors == 0 && steps > 0, $sformatf("all runs: every fine action moves one step (%0d)", steps));
    check(spacing_errors == 0, "all runs: fine counter acts every second cycle");
    check(gray_errors == 0, "all runs: Gray code changes one bit a step");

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

  // decisions from the oldest (bit 2) after a preset at coarse 10, fine 9
  task automatic check_sequence(input logic [2:0] decisions, input string name);
    script_up = decisions[2];
    preset_load(10, 9);
    wait_for_track();
    for (int i = 2; i >= 0; i--) begin
      script_up = decisions[i];
      wait_for_evaluation();
    end
    @(posedge clk);
    #3 check(locked && coarse_code() == 10 && fine_code() == 9, name);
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
