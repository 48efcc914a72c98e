// Logic bench: lenvern_logic closed around the real-number model with one corner's tables
//
// The bench runs once for each corner (+corner=tt, ss or ff, with +cases= the folder of the
// committed tables). Every case starts from reset, drives the register port on clk_logic and
// checks the loop through the model's observables. A case that runs to its end counts in
// cases, and every failed check prints a FAIL line and counts in failures.
//
// Applied error: the feedback phase at the loop's detector against its balance, in mean fine
// steps of the loaded table, x = (fb_error_ps - detector_offset) / fine_step_ps, with the
// detector offset read from the same table file. With the codes frozen it moves only with
// drift_ps, which the bench sets to place x.
`timescale 1ps/1fs

module logic_bench;

  localparam int  TOP_CODE       = 25;
  localparam int  SEARCH_FINE    = 3;
  localparam int  MID_FINE       = 9;
  localparam int  DRAIN_CYCLES   = 4;
  localparam int  LOCK_LIMIT     = 512;   // reference cycles
  localparam real PAD_LIMIT_PS   = 40.0;
  localparam real READING_BUDGET = 1.0;   // fine steps: 0.5 taps, 0.3 copy, 0.2 detector
  localparam real PERIOD_800     = 1250.0;
  localparam real PERIOD_533     = 1876.2;
  localparam real PERIOD_300     = 3333.3;
  localparam real PERIOD_180     = 5555.6;

  // control register: window 8 (W = 256), monitor enable, enable
  localparam logic [7:0] CONTROL_RUN    = 8'h85;
  localparam logic [7:0] CONTROL_RELOCK = 8'h87;
  localparam logic [7:0] CONTROL_PRESET = 8'h8D;

  localparam logic [2:0] STATE_START  = 3'd1;
  localparam logic [2:0] STATE_LOCKED = 3'd5;
  localparam logic [2:0] STATE_FAIL   = 3'd6;

  // bounds of every wait, in logic cycles
  localparam int SETTLE_LIMIT  = 256;
  localparam int PULSE_LIMIT   = 12000;

  // a reading lands within this many cycles of mon_en falling
  localparam int EVALUATION_CYCLES = 8;

  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       clk_logic, locked, fail, lol;

  lenvern_model dut (.*);

  // results
  string case_name = "start";
  int    failures = 0;
  int    cases = 0;
  int    case_failures_before = 0;
  int    case_start_cycle = 0;
  real   largest_reading_error = 0.0;
  int    readings = 0;
  real   case_reading_error = 0.0;
  int    case_readings = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL  %s: %s", case_name, what);
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // fine steps with their sign, as +0.80
  function automatic string with_sign(input real value);
    return $sformatf("%s%.2f", value < 0.0 ? "-" : "+", magnitude(value));
  endfunction

  // line decode
  function automatic int one_hot_position(input logic [31:0] bits);
    int position = -1, ones = 0;
    for (int i = 0; i < 32; i++)
      if (bits[i] === 1'b1) begin
        ones++;
        position = i;
      end else if (bits[i] !== 1'b0) return -1;
    return ones == 1 ? position : -1;
  endfunction

  // code = 2b + 5c - 4, swa one-hot at c, swb at b + c - 1; -1 for no code of 0 to 18
  function automatic int fine_code_of(input logic [4:0] swa, input logic [5:0] swb);
    int c, b, code;
    c = one_hot_position(32'(swa));
    b = one_hot_position(32'(swb)) + 1 - c;
    if (c < 0 || one_hot_position(32'(swb)) < 0 || b < 0 || b > 4) return -1;
    code = 2 * b + 5 * c - 4;
    return (code < 0 || code > 18) ? -1 : code;
  endfunction

  function automatic int coarse_code();
    int code;
    code = one_hot_position(32'(dut.logic_core.coarse_sel));
    return code > TOP_CODE ? -1 : code;
  endfunction

  function automatic int fine_code();
    return fine_code_of(dut.logic_core.fine_swa, dut.logic_core.fine_swb);
  endfunction

  function automatic int copy_code();
    return fine_code_of(dut.logic_core.mon_swa, dut.logic_core.mon_swb);
  endfunction

  // running checks, cleared by each case
  // A code is also kept as one index, 10 coarse + fine, in which a carry is a step of one.
  int  logic_cycle = 0;
  int  coarse_now = 0, fine_now = SEARCH_FINE, code_now = SEARCH_FINE;
  int  cycles_since_locked = 1000;
  bit  locked_before = 1'b0, lol_before = 1'b0;
  int  select_errors, copy_errors, unknown_errors, drain_errors, enable_errors;
  int  locked_rises, last_rise_cycle, last_fall_cycle, lol_rise_cycle;
  int  move_from[$], move_to[$], move_cycle[$], move_coarse[$], move_fine[$];
  logic [59:0] output_bits, outputs_before = '0;

  always @(posedge clk_logic) begin
    int coarse, fine;
    #1;
    logic_cycle++;
    output_bits = {reg_rdata, locked, fail, lol, dut.logic_core.mon_en, dut.logic_core.coarse_sel,
                   dut.logic_core.fine_swa, dut.logic_core.fine_swb, dut.logic_core.mon_swa, dut.logic_core.mon_swb};
    if (!rst_n) begin
      cycles_since_locked = 1000;
      locked_before       = 1'b0;
      lol_before          = 1'b0;
      coarse_now          = 0;
      fine_now            = SEARCH_FINE;
      code_now            = SEARCH_FINE;
    end else if (output_bits !== outputs_before) begin
      if (^output_bits === 1'bx) unknown_errors++;
      coarse = coarse_code();
      fine   = fine_code();
      if (coarse < 0 || fine < 0) select_errors++;
      else if (coarse != coarse_now || fine != fine_now) begin
        if (locked_before || cycles_since_locked < DRAIN_CYCLES) drain_errors++;
        move_from.push_back(code_now);
        move_to.push_back(10 * coarse + fine);
        move_cycle.push_back(logic_cycle);
        move_coarse.push_back(coarse);
        move_fine.push_back(fine);
        coarse_now = coarse;
        fine_now   = fine;
        code_now   = 10 * coarse + fine;
      end
      if (copy_code() < 0) copy_errors++;
      if (dut.logic_core.mon_en && !locked) enable_errors++;
      if (locked && !locked_before) begin
        locked_rises++;
        last_rise_cycle = logic_cycle;
      end
      if (!locked && locked_before) last_fall_cycle = logic_cycle;
      if (lol && !lol_before) lol_rise_cycle = logic_cycle;
    end
    outputs_before      = output_bits;
    cycles_since_locked = !rst_n ? 1000 : locked ? 0 : (cycles_since_locked < 1000 ? cycles_since_locked + 1 : 1000);
    locked_before       = rst_n && locked;
    lol_before          = rst_n && lol;
  end

  // code moves, newest first
  function automatic int last_move(input int back);
    int n;
    n = move_to.size();
    return n > back ? move_to[n-1-back] - move_from[n-1-back] : 0;
  endfunction

  // index of the first move after a cycle, or -1
  function automatic int first_move_after(input int cycle);
    foreach (move_cycle[i]) if (move_cycle[i] > cycle) return i;
    return -1;
  endfunction

  // register port on clk_logic, read data one cycle after the address
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(posedge clk_logic);
    #2;
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk_logic);
    #2;
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(posedge clk_logic);
    #2;
    reg_addr = address;
    @(posedge clk_logic);
    #2;
    data = reg_rdata;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_logic);
    #2;
  endtask

  // until locked or fail, at most limit logic cycles
  task automatic wait_settled(input int limit, output int waited);
    waited = 0;
    while (!locked && !fail && waited < limit) begin
      @(posedge clk_logic);
      #2;
      waited++;
    end
  endtask

  // tables
  string cases_folder = "tests/cases";
  real   detector_offset_ps = 0.0;
  real   detector_window_ps = 0.0;
  real   finebuf_rise_ps = 0.0;
  real   replica_rise_ps = 0.0;

  // a number from a table file, by name; a file without it stops the bench
  task automatic read_table_entry(input string path, input string wanted, output real found_value);
    int    file, count;
    string line, name;
    real   value;
    bit    found;
    found = 1'b0;
    file  = $fopen(path, "r");
    while (file != 0 && !$feof(file)) begin
      count = $fgets(line, file);
      if (count > 0 && $sscanf(line, "%s %f", name, value) == 2 && name == wanted) begin
        found_value = value;
        found       = 1'b1;
      end
    end
    if (file != 0) $fclose(file);
    if (!found) $fatal(1, "%s: no %s line", path, wanted);
  endtask

  task automatic use_tables(input string corner);
    string path;
    int    file;
    path = {cases_folder, "/tables_", corner, ".txt"};
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: no such table file", path);
    $fclose(file);
    dut.load_tables(path);
    read_table_entry(path, "bbpd_offset", detector_offset_ps);
    read_table_entry(path, "bbpd_window", detector_window_ps);
    read_table_entry(path, "finebuf_rise", finebuf_rise_ps);
    read_table_entry(path, "replica_rise", replica_rise_ps);
  endtask

  // ck to the detector's data input at a code, for a rising reference edge
  function automatic real loop_delay(input int coarse, input int fine);
    return dut.coarse.rise_ps[coarse] + dut.fine.rise_ps[fine] + finebuf_rise_ps + replica_rise_ps;
  endfunction

  // Both fine cells and the coarse line slower by a factor, as an extracted line may be; the
  // blocks around them keep their delays.
  task automatic slow_lines(input real factor);
    for (int i = 0; i <= TOP_CODE; i++) begin
      dut.coarse.rise_ps[i] = factor * dut.coarse.rise_ps[i];
      dut.coarse.fall_ps[i] = factor * dut.coarse.fall_ps[i];
    end
    for (int i = 0; i < 19; i++) begin
      dut.fine.rise_ps[i]         = factor * dut.fine.rise_ps[i];
      dut.fine.fall_ps[i]         = factor * dut.fine.fall_ps[i];
      dut.monitor.fine.rise_ps[i] = factor * dut.monitor.fine.rise_ps[i];
      dut.monitor.fine.fall_ps[i] = factor * dut.monitor.fine.fall_ps[i];
    end
    dut.fine_step_ps = (dut.fine.rise_ps[15] - dut.fine.rise_ps[3]) / 12.0;
  endtask

  // applied error in mean fine steps
  function automatic real applied_error();
    return (dut.fb_error_ps - detector_offset_ps) / dut.fine_step_ps;
  endfunction

  // drift that moves the frozen loop's applied error to x
  task automatic apply_error(input real x);
    dut.drift_ps = dut.drift_ps + (x - applied_error()) * dut.fine_step_ps;
    wait_cycles(2);
    check(magnitude(applied_error() - x) < 0.02,
          $sformatf("error of %s steps applied, %s seen", with_sign(x), with_sign(applied_error())));
  endtask

  // case frame
  task automatic begin_case(input string name, input real period);
    rst_n                = 1'b0;
    reg_we               = 1'b0;
    case_name            = name;
    case_failures_before = failures;
    case_reading_error   = 0.0;
    case_readings        = 0;
    dut.period_ps        = period;
    dut.drift_ps         = 0.0;
    dut.copy_offset_ps   = 0.0;
    #(4.0 * 8.0 * period);
    select_errors  = 0;
    copy_errors    = 0;
    unknown_errors = 0;
    drain_errors   = 0;
    enable_errors  = 0;
    locked_rises   = 0;
    lol_rise_cycle = -1;
    move_from.delete();
    move_to.delete();
    move_cycle.delete();
    move_coarse.delete();
    move_fine.delete();
    case_start_cycle = logic_cycle;
    @(posedge clk_logic);
    #2;
    rst_n = 1'b1;
  endtask

  task automatic end_case(input string summary);
    check(select_errors == 0, $sformatf("loop selects not a code in %0d cycles", select_errors));
    check(copy_errors == 0, $sformatf("copy selects not a code of 0 to 18 in %0d cycles", copy_errors));
    check(unknown_errors == 0, $sformatf("unknown outputs in %0d cycles", unknown_errors));
    check(drain_errors == 0, $sformatf("codes moved while locked or within %0d cycles of its fall, %0d times",
                                       DRAIN_CYCLES, drain_errors));
    check(enable_errors == 0, $sformatf("mon_en high while not locked in %0d cycles", enable_errors));
    cases++;
    $display("case  %-28s %s  %s (%0d logic cycles)", case_name, failures == case_failures_before ? "pass" : "FAIL",
             summary, logic_cycle - case_start_cycle);
  endtask

  function automatic string code_name(input int coarse, input int fine);
    return $sformatf("coarse %0d fine %0d", coarse, fine);
  endfunction

  // checks of a fresh lock: alternating steps into it, pad error, distance from the balance
  task automatic check_lock(input string what, output real pad_error, output real x);
    check(locked, {what, ": not locked"});
    check(!fail, {what, ": fail raised"});
    check(magnitude(last_move(0)) == 1 && last_move(0) == -last_move(1),
          $sformatf("%s: lock after moves of %0d and %0d, not alternating steps", what, last_move(1), last_move(0)));
    wait_cycles(2);
    pad_error = dut.pad_error_ps;
    x = applied_error();
    check(magnitude(pad_error) <= PAD_LIMIT_PS, $sformatf("%s: pad error %.1f ps", what, pad_error));
    check(magnitude(x) <= 1.2, $sformatf("%s: frozen %s fine steps from the balance", what, with_sign(x)));

    // A step down into the lock leaves it at L, which must read early, and a step up at L + 1,
    // unless the feedback sits inside the detector's window, where it keeps its last decision.
    check((last_move(0) == -1 && x < 0.0) || (last_move(0) == 1 && x > 0.0) ||
          magnitude(x * dut.fine_step_ps) < detector_window_ps / 2.0,
          $sformatf("%s: last move %0d into a lock %s steps from the balance", what, last_move(0), with_sign(x)));
  endtask

  task automatic check_registers_locked();
    logic [7:0] data;
    read_register(3'd0, data);
    check(data == CONTROL_RUN, $sformatf("control %h after reset, not window 8 with the monitor on", data));
    read_register(3'd7, data);
    check(data == 8'd7, $sformatf("monitor gap %0d after reset", data));
    read_register(3'd1, data);
    check(data[0] && !data[1] && !data[2] && data[6:4] == STATE_LOCKED, $sformatf("status %b while locked", data));
    read_register(3'd2, data);
    check(data == 8'(coarse_now), $sformatf("coarse register %0d at coarse %0d", data, coarse_now));
    read_register(3'd3, data);
    check(data == 8'(fine_now), $sformatf("fine register %0d at fine %0d", data, fine_now));
  endtask

  // cold lock from reset
  task automatic cold_lock(input real period, input string name);
    int  waited, reference_cycles;
    real pad_error, x;
    begin_case(name, period);
    wait_settled(2 * LOCK_LIMIT / 8, waited);
    reference_cycles = dut.ref_cycles;
    check(reference_cycles <= LOCK_LIMIT, $sformatf("lock after %0d reference cycles", reference_cycles));
    check_lock("lock", pad_error, x);
    check_registers_locked();
    end_case($sformatf("lock after %0d reference cycles at %s, pad error %.1f ps, %s steps from the balance",
                       reference_cycles, code_name(coarse_now, fine_now), pad_error, with_sign(x)));
  endtask

  // The plan allows the extracted line 20% slower than the schematic. On the ss tables that puts
  // the search's start, coarse 0 fine 3, past three 800 MHz periods, so the search turns at four
  // and the loop locks there. Run last at its corner, since the tables stay scaled.
  task automatic slow_line_lock(input real factor);
    int  waited, reference_cycles;
    real start_ps, pad_error, x;
    slow_lines(factor);
    start_ps = loop_delay(0, 3);
    begin_case($sformatf("ss lines %0.0f%% slower", 100.0 * (factor - 1.0)), PERIOD_800);
    wait_settled(2 * LOCK_LIMIT / 8, waited);
    reference_cycles = dut.ref_cycles;
    check(reference_cycles <= LOCK_LIMIT, $sformatf("lock after %0d reference cycles", reference_cycles));
    check_lock("lock", pad_error, x);
    end_case($sformatf("start %.0f ps, %.3f periods; lock after %0d reference cycles at %s, %.3f periods, pad error %.1f ps",
                       start_ps, start_ps / PERIOD_800, reference_cycles, code_name(coarse_now, fine_now),
                       loop_delay(coarse_now, fine_now) / PERIOD_800, pad_error));
  endtask

  // A reference slower than the line's range at ff: the search must fail. 300 MHz is the
  // specification's case; on the rails one 300 MHz period lies inside the ff line's range, so the
  // late half period after the first turn (about 13 codes) fails it, and 180 MHz also exceeds
  // the whole range.
  task automatic slow_reference(input string name, input real period);
    int waited, fail_code, fail_cycles;
    logic [7:0] status;
    begin_case(name, period);
    wait_settled(SETTLE_LIMIT, waited);
    fail_code   = coarse_now;
    fail_cycles = dut.ref_cycles;
    check(fail, $sformatf("no fail within %0d logic cycles", waited));
    wait_cycles(16);
    check(fail && !locked && locked_rises == 0, "locked raised or fail dropped");
    check(coarse_now == fail_code, "codes moved after fail");
    read_register(3'd1, status);
    check(status[1] && !status[0] && status[6:4] == STATE_FAIL, $sformatf("status %b after fail", status));
    end_case($sformatf("fail %0d and locked %0d after %0d reference cycles at coarse %0d", fail, locked_rises > 0,
                       fail_cycles, fail_code));
  endtask

  // reset asserted during the search, then a fresh search and lock
  task automatic reset_in_search();
    int  waited, reference_cycles, reset_coarse, release_cycle, first;
    real pad_error, x;
    begin_case("reset during search", PERIOD_800);
    waited = 0;
    while (coarse_now < 4 && waited < 32) begin
      wait_cycles(1);
      waited++;
    end
    reset_coarse = coarse_now;
    check(coarse_now >= 4 && !locked, "search did not reach coarse 4");

    // reset in the middle of a logic cycle
    #(3.0 * dut.period_ps);
    rst_n = 1'b0;
    #(dut.period_ps);
    check(coarse_code() == 0 && fine_code() == SEARCH_FINE && !locked && !fail && !lol && !dut.logic_core.mon_en,
          "outputs not at their reset values while reset is held");
    wait_cycles(3);
    rst_n = 1'b1;
    release_cycle = logic_cycle;
    wait_cycles(1);
    check(coarse_code() == 0 && fine_code() == SEARCH_FINE, "codes after release not coarse 0 fine 3");
    wait_settled(2 * LOCK_LIMIT / 8, waited);
    reference_cycles = dut.ref_cycles;
    first = first_move_after(release_cycle);
    check(first >= 0 && move_coarse[first] == 1 && move_fine[first] == SEARCH_FINE,
          "search after release did not step from coarse 0 to coarse 1");
    check(reference_cycles <= LOCK_LIMIT, $sformatf("lock after %0d reference cycles from release",
                                                    reference_cycles));
    check_lock("lock after release", pad_error, x);
    end_case($sformatf("reset at coarse %0d, lock %0d reference cycles after release at %s, pad error %.1f ps",
                       reset_coarse, reference_cycles, code_name(coarse_now, fine_now), pad_error));
  endtask

  // relock request from lock: codes held, search from code 0, same lock
  task automatic relock_request();
    int  waited, held, first_coarse, first_fine;
    real pad_error, x;
    begin_case("relock", PERIOD_800);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked, "no first lock");
    first_coarse = coarse_now;
    first_fine   = fine_now;
    write_register(3'd0, CONTROL_RELOCK);
    check(!locked, "locked still high after the relock write");
    held = 0;
    while (coarse_now == first_coarse && fine_now == first_fine && held < 16) begin
      wait_cycles(1);
      held++;
    end
    check(held == DRAIN_CYCLES, $sformatf("codes held %0d cycles after locked fell", held));
    check(coarse_now == 0 && fine_now == SEARCH_FINE, "search did not restart from coarse 0 fine 3");
    wait_settled(SETTLE_LIMIT, waited);
    check_lock("relock", pad_error, x);
    check(code_now - (10 * first_coarse + first_fine) <= 1 && code_now - (10 * first_coarse + first_fine) >= -1,
          $sformatf("relock at %s, first lock at %s", code_name(coarse_now, fine_now),
                    code_name(first_coarse, first_fine)));
    end_case($sformatf("held %0d cycles, relocked at %s after %0d logic cycles", held,
                       code_name(coarse_now, fine_now), waited));
  endtask

  // preset load, tracking from the preset codes, and the clamps
  task automatic preset_load(input int coarse, input int fine);
    write_register(3'd5, 8'(coarse));
    write_register(3'd6, 8'(fine));
    write_register(3'd0, CONTROL_PRESET);
  endtask

  // codes of the first move after a cycle, or -1
  // A preset written while tracking loads at the edge after the write, so a fine action in the
  // cycle of the write is not taken for it.
  task automatic wait_move(input int cycle, input int limit, output int coarse, output int fine);
    int waited = 0, first;
    while (first_move_after(cycle) < 0 && waited < limit) begin
      wait_cycles(1);
      waited++;
    end
    first  = first_move_after(cycle);
    coarse = first < 0 ? -1 : move_coarse[first];
    fine   = first < 0 ? -1 : move_fine[first];
  endtask

  task automatic preset_case();
    int    waited, start_cycle, first, jumps, lock_coarse, lock_fine, coarse, fine;
    real   pad_error, x;
    string summary;
    logic [7:0] data;
    begin_case("preset", PERIOD_800);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked, "no first lock");
    lock_coarse = coarse_now;
    lock_fine   = fine_now;

    // one coarse step below the lock
    coarse      = lock_coarse > 0 ? lock_coarse - 1 : lock_coarse + 1;
    fine        = lock_fine;
    start_cycle = logic_cycle;
    preset_load(coarse, fine);
    read_register(3'd5, data);
    check(data == 8'(coarse), $sformatf("preset coarse register reads %0d after writing %0d", data, coarse));
    read_register(3'd6, data);
    check(data == 8'(fine), $sformatf("preset fine register reads %0d after writing %0d", data, fine));
    wait_settled(SETTLE_LIMIT, waited);
    first = first_move_after(start_cycle);
    check(first >= 0 && move_coarse[first] == coarse && move_fine[first] == fine,
          $sformatf("first codes after the load not %s", code_name(coarse, fine)));
    jumps = 0;
    for (int i = first + 1; first >= 0 && i < move_to.size(); i++)
      if (move_to[i] - move_from[i] != 1 && move_to[i] - move_from[i] != -1) jumps++;
    check(jumps == 0, $sformatf("%0d moves of more than a step while tracking from the preset", jumps));
    check_lock("lock from the preset", pad_error, x);
    check(code_now - (10 * lock_coarse + lock_fine) <= 1 && code_now - (10 * lock_coarse + lock_fine) >= -1,
          $sformatf("lock from the preset at %s, from reset at %s", code_name(coarse_now, fine_now),
                    code_name(lock_coarse, lock_fine)));
    summary = $sformatf("from %s to lock at %s in %0d logic cycles, pad error %.1f ps",
                        code_name(coarse, fine), code_name(coarse_now, fine_now), waited, pad_error);

    // clamps
    preset_load(40, 20);
    wait_move(logic_cycle, 16, coarse, fine);
    check(coarse == TOP_CODE && fine == 15, $sformatf("preset 40, 20 loaded %s", code_name(coarse, fine)));
    preset_load(3, 1);
    wait_move(logic_cycle, 16, coarse, fine);
    check(coarse == 3 && fine == 3, $sformatf("preset 3, 1 loaded %s", code_name(coarse, fine)));
    end_case({summary, "; presets 40 20 and 3 1 load 25 15 and 3 3"});
  endtask

  // line delay at a code from the tables, rising and falling edges averaged
  function automatic real table_delay(input int coarse, input int fine);
    return (dut.coarse.rise_ps[coarse] + dut.coarse.fall_ps[coarse] + dut.fine.rise_ps[fine]
            + dut.fine.fall_ps[fine]) / 2.0;
  endfunction

  // drift ramped while tracking, past the top or the bottom of the range
  // The ramp runs at 1.2 fine steps a fine action, so the loop falls behind, never sees its
  // decisions alternate and walks to the end of the range whatever the error it starts with.
  task automatic drift_past_end(input bit past_top);
    int    waited, start_coarse, start_moves, end_code, restart_from, restart_cycles, lock_cycles, ramp_cycles;
    bit    restarted;
    string from_name;
    real   change, rate, pad_error, x;
    begin_case(past_top ? "drift past the top" : "drift past the bottom", PERIOD_800);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked, "no first lock");

    // Start six steps late (bottom) or early (top), with the line's delay at both codes from the
    // tables: at the top codes a coarse step is up to 11 fine steps on the rails. The error
    // repeats every period, so the drift is raised by less than a period and the ramp down at
    // the top stays short; a line delay made negative would stop the model.
    start_coarse = past_top ? TOP_CODE : 1;
    end_code     = past_top ? 10 * TOP_CODE + 15 : 3;
    change = ((past_top ? -6.0 : 6.0) - applied_error()) * dut.fine_step_ps
             - (table_delay(start_coarse, MID_FINE) - table_delay(coarse_now, fine_now));
    change = change - dut.period_ps * $floor(change / dut.period_ps);
    dut.drift_ps = dut.drift_ps + change;
    preset_load(start_coarse, MID_FINE);
    start_moves = move_to.size();

    rate = (past_top ? -0.6 : 0.6) * dut.fine_step_ps;
    restarted = 1'b0;
    restart_from = -1;
    waited = 0;
    while (!restarted && waited < 200) begin
      wait_cycles(1);
      waited++;
      dut.drift_ps = dut.drift_ps + rate;
      // The restart's codes are coarse 0 fine 3, which is also the end of the range at the
      // bottom, so the restart is seen in the state rather than in a move.
      if (dut.logic_core.state == STATE_START && move_to.size() > start_moves) begin
        restarted    = 1'b1;
        restart_from = code_now;
        from_name    = code_name(coarse_now, fine_now);
      end
    end
    restart_cycles = dut.ref_cycles;
    ramp_cycles    = waited;
    check(restarted, $sformatf("no restart of the search within %0d logic cycles of ramp", waited));
    check(restart_from == end_code, {"restart from ", from_name, ", not from the end of the range"});
    check(!fail && !locked, "fail or locked raised during the ramp");

    wait_settled(SETTLE_LIMIT, waited);
    lock_cycles = dut.ref_cycles - restart_cycles;
    check(lock_cycles <= LOCK_LIMIT, $sformatf("lock %0d reference cycles after the restart", lock_cycles));
    check_lock("lock after the restart", pad_error, x);
    end_case($sformatf("restart from %s after %0d logic cycles of ramp, drift %.0f ps, lock at %s %0d reference cycles later, pad error %.1f ps",
                       from_name, ramp_cycles, dut.drift_ps,
                       code_name(coarse_now, fine_now), lock_cycles, pad_error));
  endtask

  // monitor
  // the copy's next run, from mon_en rising to falling, with the applied error at both ends
  task automatic next_copy_run(output bit seen, output real x_first, output real x_last, output int end_cycle);
    int waited = 0;
    while (!dut.logic_core.mon_en && waited < PULSE_LIMIT) begin
      wait_cycles(1);
      waited++;
    end
    x_first = applied_error();
    while (dut.logic_core.mon_en && waited < PULSE_LIMIT) begin
      wait_cycles(1);
      waited++;
    end
    x_last    = applied_error();
    end_cycle = logic_cycle;
    seen      = waited < PULSE_LIMIT;
  endtask

  // runs of the copy until one ends with a reading, at most three
  // A reading that raises lol is caught by the cycle of its rise, since the relock that follows
  // can clear lol before the registers are read.
  task automatic next_reading(output bit done, output real x, output real reading, output bit raised);
    bit   seen;
    int   end_cycle;
    real  x_first;
    logic [7:0] data, status;
    done = 1'b0;
    for (int run = 0; run < 3 && !done; run++) begin
      next_copy_run(seen, x_first, x, end_cycle);
      if (!seen) break;
      wait_cycles(EVALUATION_CYCLES);
      read_register(3'd4, data);
      read_register(3'd1, status);
      raised  = lol_rise_cycle >= end_cycle;
      reading = $itor($signed(data)) / 32.0;
      done    = status[3];
      if (done) check(magnitude(x - x_first) < 0.02, "applied error moved during the reading");
    end
    check(done, $sformatf("no reading within three runs of the copy (%0d logic cycles each at most)", PULSE_LIMIT));
  endtask

  task automatic judge_reading(input real x, input real reading, input bit raised);
    real difference;
    difference = magnitude(reading - x);
    readings++;
    case_readings++;
    if (difference > largest_reading_error) largest_reading_error = difference;
    if (difference > case_reading_error) case_reading_error = difference;
    check(difference <= READING_BUDGET, $sformatf("reading %s for an applied error of %s steps", with_sign(reading), with_sign(x)));
    check(raised == (magnitude(reading) >= 2.0), $sformatf("lol %0d after a reading of %s", raised, with_sign(reading)));
    if (raised) $display("      reading %s at an applied error of %s steps, lol", with_sign(reading), with_sign(x));
    else $display("      reading %s at an applied error of %s steps", with_sign(reading), with_sign(x));
  endtask

  // Places the balance so that a preset at the present codes freezes there, residual steps from
  // it: below zero the loop freezes at L (early), above zero at L + 1.
  task automatic freeze_with_residual(input real residual, output string frozen_at);
    int waited, coarse, fine;
    coarse = coarse_now;
    fine   = fine_now;
    apply_error(residual);
    preset_load(coarse, fine);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked && coarse_now == coarse && fine_now == fine,
          $sformatf("lock from a preset at %s ended at %s", code_name(coarse, fine), code_name(coarse_now, fine_now)));
    if (residual < 0.0) begin
      frozen_at = "L";
      check(last_move(1) == 1 && last_move(0) == -1,
            $sformatf("moves %0d and %0d into a lock at L", last_move(1), last_move(0)));
    end else begin
      frozen_at = "L + 1";
      check(last_move(1) == -1 && last_move(0) == 1,
            $sformatf("moves %0d and %0d into a lock at L + 1", last_move(1), last_move(0)));
    end
    check(magnitude(applied_error() - residual) < 0.02, $sformatf("residual %s at lock", with_sign(applied_error())));
  endtask

  // A code at the balance, inside the detector's window: the detector keeps its last decision
  // there, so from three codes below the loop runs U U D D around it and locks on those four
  // decisions at that code.
  task automatic window_case();
    int waited, coarse, fine, undecided_before;
    begin_case("balance inside the window", PERIOD_800);
    wait_settled(2 * LOCK_LIMIT / 8, waited);
    check(locked, "no cold lock to start from");
    coarse = coarse_now;
    fine   = fine_now;
    apply_error(0.0);
    undecided_before = dut.detector.undecided;
    preset_load(coarse, fine - 3);
    wait_cycles(2);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked && coarse_now == coarse && fine_now == fine,
          $sformatf("lock from a preset 3 codes below %s ended at %s", code_name(coarse, fine),
                    code_name(coarse_now, fine_now)));
    check(last_move(2) == 1 && last_move(1) == 1 && last_move(0) == -1,
          $sformatf("moves %0d, %0d and %0d into the lock, not up, up and down", last_move(2), last_move(1),
                    last_move(0)));
    check(dut.detector.undecided > undecided_before, "no decision fell inside the detector's window");
    end_case($sformatf("locked at %s after U U D D, %0d decisions inside the %.2f ps window",
                       code_name(coarse_now, fine_now), dut.detector.undecided - undecided_before,
                       detector_window_ps));
  endtask

  // A lock frozen residual steps from the balance, read by the monitor, then readings at each of
  // errors applied by drift after the calibration. A reading that raises lol is followed by the
  // relock and its first reading, of the loop's own residual.
  task automatic monitor_case(input string name, input real copy_offset, input real residual, input real errors[]);
    int    waited;
    real   x, reading;
    bit    done, raised;
    string frozen_at;
    begin_case(name, PERIOD_800);
    dut.copy_offset_ps = copy_offset * dut.fine_step_ps;
    wait_settled(SETTLE_LIMIT, waited);
    check(locked, "no first lock");
    freeze_with_residual(residual, frozen_at);
    next_reading(done, x, reading, raised);
    if (done) judge_reading(x, reading, raised);
    foreach (errors[i]) begin
      if (!done) break;
      apply_error(errors[i]);
      next_reading(done, x, reading, raised);
      if (done) judge_reading(x, reading, raised);
      if (done && raised) begin
        wait_settled(SETTLE_LIMIT, waited);
        check(locked, "no relock after lol");
        next_reading(done, x, reading, raised);
        if (done) judge_reading(x, reading, raised);
      end
    end
    end_case($sformatf("frozen at %s, copy offset %s steps, %0d readings, largest difference %.2f steps",
                       frozen_at, with_sign(copy_offset), case_readings, case_reading_error));
  endtask

  // drift read by the monitor in lock: lol, locked cleared, codes held, relock
  task automatic lol_case();
    int  waited, lol_drops, first_move, end_cycle, held, relock_cycles;
    real x, x_first, reading, late_reading, pad_error;
    bit  done, raised, seen;
    logic [7:0] status, data;
    begin_case("drift in lock, lol", PERIOD_800);
    wait_settled(SETTLE_LIMIT, waited);
    check(locked, "no first lock");
    next_reading(done, x, reading, raised);
    if (done) judge_reading(x, reading, raised);

    // three steps late reads +2.5
    apply_error(3.0);
    next_copy_run(seen, x_first, x, end_cycle);
    waited = 0;
    while (!lol && waited < EVALUATION_CYCLES) begin
      wait_cycles(1);
      waited++;
    end
    read_register(3'd1, status);
    check(seen && lol && !locked && status[2] && !status[0],
          $sformatf("lol %0d, locked %0d, status %b after a reading three steps late", lol, locked, status));
    check(lol_rise_cycle == last_fall_cycle, "lol and the fall of locked in different cycles");
    read_register(3'd4, data);
    late_reading = $itor($signed(data)) / 32.0;
    check(data == 8'd80, $sformatf("reading %s three steps late", with_sign(late_reading)));

    // codes held, then tracked back with lol high until the relock
    lol_drops = 0;
    waited = 0;
    while (!locked && waited < SETTLE_LIMIT) begin
      wait_cycles(1);
      waited++;
      if (!locked && !lol) lol_drops++;
    end
    first_move = first_move_after(last_fall_cycle);
    held = first_move >= 0 ? move_cycle[first_move] - last_fall_cycle : -1;
    check(held >= DRAIN_CYCLES && held <= DRAIN_CYCLES + 3, $sformatf("first code move %0d cycles after locked fell", held));
    check(first_move >= 0 && move_to[first_move] - move_from[first_move] == -1, "first move after lol not down");
    check(lol_drops == 0, $sformatf("lol low for %0d cycles before the relock", lol_drops));
    check(locked && !lol, "lol still high after the relock");
    relock_cycles = last_rise_cycle - last_fall_cycle;
    check_lock("relock", pad_error, x);

    // the relock calibrates and reads again
    next_reading(done, x, reading, raised);
    if (done) judge_reading(x, reading, raised);
    end_case($sformatf("reading %s three steps late, codes held %0d cycles, relock %0d logic cycles after locked fell at %s, pad error %.1f ps",
                       with_sign(late_reading), held, relock_cycles, code_name(coarse_now, fine_now), pad_error));
  endtask

  // top code without an early-to-late turn
  // The search holds each coarse code for one logic cycle, so the feedback phase read at the
  // end of that cycle is the code's own. At a period longer than twice the whole loop delay it
  // is the loop delay itself, which the second case uses to set its period.
  real code_error_ps [TOP_CODE+1];
  real loop_delay_ps [TOP_CODE+1];

  task automatic top_code_case(input real period, input string name, input bit expect_all_late);
    int waited, code, top_cycle, fail_cycle, late_codes, early_codes, turns;
    begin_case(name, period);
    waited     = 0;
    top_cycle  = -1;
    fail_cycle = -1;
    while (!fail && !locked && waited < 64) begin
      code = coarse_now;
      wait_cycles(1);
      waited++;
      code_error_ps[code] = dut.fb_error_ps;
      if (coarse_now == TOP_CODE && top_cycle < 0) top_cycle = logic_cycle;
      if (fail) fail_cycle = logic_cycle;
    end
    check(top_cycle >= 0, "search did not reach the top code");
    check(fail_cycle >= 0 && fail_cycle - top_cycle == 2,
          $sformatf("fail %0d cycles after the top code", fail_cycle - top_cycle));

    // decisions of the detector on each code, from the model
    late_codes  = 0;
    early_codes = 0;
    turns       = 0;
    for (int c = 0; c <= TOP_CODE; c++) begin
      if (code_error_ps[c] > detector_offset_ps) late_codes++;
      else early_codes++;
      if (c > 0 && code_error_ps[c] > detector_offset_ps && code_error_ps[c-1] <= detector_offset_ps) turns++;
    end
    check(turns == 0, $sformatf("%0d early-to-late turns in the model's decisions", turns));
    check((late_codes == TOP_CODE + 1) == expect_all_late,
          expect_all_late ? "not every code late, so the loop delays are not known" : "no code early");

    wait_cycles(8);
    check(fail && locked_rises == 0 && coarse_now == TOP_CODE, "locked, fail dropped or codes moved after fail");
    end_case($sformatf("period %.0f ps, %0d codes late then %0d early, fail %0d cycles after the top code",
                       period, late_codes, early_codes, fail_cycle - top_cycle));
  endtask

  // every code late at a long period, then late to code 12 and early above
  task automatic top_code_cases();
    top_code_case(20000.0, "top code, all late", 1'b1);
    for (int c = 0; c <= TOP_CODE; c++) loop_delay_ps[c] = code_error_ps[c];
    top_code_case(loop_delay_ps[12] + loop_delay_ps[13], "top code, late then early", 1'b0);
  endtask

  real errors[];

  // Balance sweep, a longer run outside CI: the loop frozen at L with the balance a fraction f
  // of a step above it, and readings across -1.6 to +1.6 steps at each f. A copy path a
  // fraction d of a step faster than the loop's crosses past L + 1 when f > 1 - d, and the
  // calibration then corrects a whole code for that fraction.
  task automatic balance_sweep();
    errors = '{-1.6, -1.2, -0.8, -0.4, 0.0, 0.4, 0.8, 1.2, 1.6};
    for (int tenths = 1; tenths <= 9; tenths += 2)
      monitor_case($sformatf("sweep, balance at L + 0.%0d", tenths), 0.0, -0.1 * tenths, errors);
  endtask

  // main sequence

  initial begin
    string corner;
    void'($value$plusargs("cases=%s", cases_folder));
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "no +corner=NAME");
    use_tables(corner);

    if ($test$plusargs("sweep")) balance_sweep();
    else if (corner == "tt") begin
      cold_lock(PERIOD_800, "cold lock tt 800 MHz");
      cold_lock(PERIOD_533, "cold lock tt 533 MHz");
      top_code_cases();
      drift_past_end(1'b0);
      drift_past_end(1'b1);
      preset_case();
      relock_request();
      reset_in_search();
      lol_case();

      errors = '{0.8, -1.2, 1.2, -2.2};
      monitor_case("monitor, frozen at L", 0.0, -0.2, errors);
      errors = '{-0.8, 1.8, -1.8, 2.2};
      monitor_case("monitor, frozen at L + 1", 0.0, 0.2, errors);
      errors = '{0.0, -1.0, 1.0, -2.0};
      monitor_case("monitor, whole steps", 0.0, -0.8, errors);
      errors = '{-0.2, 0.2, 2.0};
      monitor_case("monitor, balance at L + 0.2", 0.0, 0.8, errors);
      errors = '{1.2, -1.8, 0.8};
      monitor_case("monitor, copy one code early", -1.0, -0.2, errors);
      errors = '{-1.2, 1.8};
      monitor_case("monitor, copy one code late", 1.0, 0.2, errors);
    end else if (corner == "ss") begin
      cold_lock(PERIOD_800, "cold lock ss 800 MHz");
      cold_lock(PERIOD_533, "cold lock ss 533 MHz");
      errors = '{1.2, -1.8};
      monitor_case("monitor ss", 0.0, -0.2, errors);
      slow_line_lock(1.2);
    end else if (corner == "ff") begin
      cold_lock(PERIOD_800, "cold lock ff 800 MHz");
      cold_lock(PERIOD_533, "cold lock ff 533 MHz");
      slow_reference("300 MHz ff fails", PERIOD_300);
      slow_reference("180 MHz ff fails", PERIOD_180);
      window_case();
      errors = '{-1.2, 1.8};
      monitor_case("monitor ff", 0.0, 0.2, errors);
    end else $fatal(1, "no cases for corner %s", corner);

    $display("largest reading difference %.2f fine steps over %0d readings", largest_reading_error, readings);
    if (cases == 0) check(1'b0, "no case ran");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

  // a hung wait ends the run with no figures
  initial begin
    #(50_000_000_000.0);
    $display("FAIL  %s: bench did not finish within 50 ms of simulated time", case_name);
    $fatal(1);
  end

endmodule
