// lenvern real-number model
//
// Every analog block is its measured delay: a code-to-delay table for the two lines and a
// fixed delay for the rest, each taken at one corner from the table file that bench/model.py
// writes. The real loop logic (logic_core) closes the loop through them: the coarse and fine
// delays follow the logic's registered selects, and the detectors judge the replica's edge
// against the buffered reference, as on the chip. Immediate assertions check the selects, the
// lock rule, the code hold after lock is lost and the fail rule; assertion_failures() counts
// them.
//
// A table file starts with one comment line naming its generator, then holds one entry a line,
// "name value" or "name index value", in ps. A "_rise" entry is the delay of the edge that a
// rising ref_in edge makes in that block, and "_fall" that of the other.
//
// | Name                       | Index | Delay                                                  |
// |----------------------------|-------|--------------------------------------------------------|
// | rx_rise, rx_fall           |       | ref_in pin to ck, through rx and rxbuf                 |
// | coarse_rise, coarse_fall   | 0-25  | ck to the coarse output, inverting                     |
// | fine_rise, fine_fall       | 0-18  | coarse output to the fine output                       |
// | finebuf_rise, _fall        |       | fine output to the line, inverting                     |
// | dqs_rise, dqs_fall         |       | line to dqs_pad, 2 pF                                  |
// | clk_wr_rise, clk_wr_fall   |       | line to clk_wr, 100 fF                                 |
// | replica_rise, _fall        |       | line to the detector's data input                      |
// | mon_finebuf_rise, _fall    |       | copy's fine output to its line, dummy driver loads     |
// | mon_replica_rise, _fall    |       | copy's line to its detector's data input               |
// | logic_rise, logic_fall     |       | ck edge 0 to clk_logic rising, ck edge 4 to falling    |
// | capture_edge               |       | the edge (from clk_logic's) whose low half clk_capture |
// |                            |       | takes: 6 by design (a count, not a delay)              |
// | capture_rise, _fall        |       | that ck falling edge, and the next rising, to          |
// |                            |       | clk_capture                                            |
// | bbpd_sense                 |       | 1, or -1 for a detector that reads early as late, or 0 |
// |                            |       | for one whose decision never turns                     |
// | bbpd_stuck                 |       | -1, or that one decision (1 early, 0 late)             |
// | bbpd_offset, bbpd_window   |       | data-to-clock skew at the decision's turn, and the     |
// |                            |       | band of skew where it is not defined                   |
// | bbpd_decide, bbpd_capture  |       | clk to the latch, clk_capture to early                 |
`timescale 1ps/1fs

module lenvern_model #(
    parameter int PRESET_COARSE_RESET = 0,
    parameter int PRESET_FINE_RESET   = 9
) (
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       clk_logic,
    output logic       locked,
    output logic       fail,
    output logic       lol
);

  localparam int COARSE_STAGES = 26;

  // knobs
  real period_ps      = 1250.0;
  real drift_ps       = 0.0;
  real copy_offset_ps = 0.0;
  // Clock-to-Q and buffering of the select flops, 1 ns, and half of a 150 ps select edge,
  // as the transistor loop bench co-simulates them.
  real select_delay_ps = 1075.0;

  // observables
  real pad_error_ps = 0.0;
  real fb_error_ps  = 0.0;
  real fine_step_ps = 0.0;
  int  ref_cycles   = 0;
  bit  tables_loaded = 0;

  // reference
  logic ref_in = 1'b0;

  always begin
    #(period_ps / 2) ref_in = ~ref_in;
  end

  // analog core
  logic ck, cout, fout, line, dqs_pad, fb, clk_capture, early, mon_early;
  /* verilator lint_off UNUSEDSIGNAL */
  logic clk_wr;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [COARSE_STAGES-1:0] coarse_sel, coarse_sel_line;
  logic [4:0] fine_swa, fine_swa_line, mon_swa, mon_swa_line;
  logic [5:0] fine_swb, fine_swb_line, mon_swb, mon_swb_line;
  logic       mon_en, mon_en_line;

  rx_path receiver (.ref_in, .ck);

  div8 divider (.ck, .clk_logic, .clk_capture);

  coarse_line #(.STAGES(COARSE_STAGES)) coarse (.in(ck), .sel(coarse_sel_line), .drift_ps, .out(cout));

  fine_line fine (.in(cout), .en(1'b1), .swa(fine_swa_line), .swb(fine_swb_line), .out(fout));

  finebuf_drivers outputs (.fout, .line, .dqs_pad, .clk_wr);

  replica loop_replica (.line, .extra_ps(0.0), .fb);

  bbpd detector (.clk(ck), .d(fb), .capclk(clk_capture), .early);

  mondet monitor (
      .in(cout), .en(mon_en_line), .swa(mon_swa_line), .swb(mon_swb_line),
      .clk(ck), .capclk(clk_capture), .copy_offset_ps, .early(mon_early)
  );

  // loop logic
  lenvern_logic #(
      .COARSE_STAGES      (COARSE_STAGES),
      .PRESET_COARSE_RESET(PRESET_COARSE_RESET),
      .PRESET_FINE_RESET  (PRESET_FINE_RESET)
  ) logic_core (
      .clk(clk_logic), .rst_n, .early, .mon_early, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .locked, .fail, .lol, .coarse_sel, .fine_swa, .fine_swb, .mon_swa, .mon_swb, .mon_en
  );

  // selects reach the lines select_delay_ps after the logic edge
  always @(coarse_sel) coarse_sel_line <= #(select_delay_ps) coarse_sel;
  always @(fine_swa) fine_swa_line <= #(select_delay_ps) fine_swa;
  always @(fine_swb) fine_swb_line <= #(select_delay_ps) fine_swb;
  always @(mon_swa) mon_swa_line <= #(select_delay_ps) mon_swa;
  always @(mon_swb) mon_swb_line <= #(select_delay_ps) mon_swb;
  always @(mon_en) mon_en_line <= #(select_delay_ps) mon_en;

  // observables
  real ref_rise_time = 0.0, ck_rise_time = 0.0;

  function automatic real wrapped(input real delay);
    real folded;
    folded = delay - period_ps * $floor(delay / period_ps + 0.5);
    return (folded == -period_ps / 2) ? period_ps / 2 : folded;
  endfunction

  always @(posedge ref_in) begin
    if (!tables_loaded) $fatal(1, "lenvern_model: no table file loaded (+tables=PATH or load_tables)");
    ref_rise_time = $realtime;
    if (rst_n === 1'b1) ref_cycles++;
    else ref_cycles = 0;
  end

  always @(posedge ck) ck_rise_time = $realtime;
  always @(posedge dqs_pad) pad_error_ps = wrapped($realtime - ref_rise_time);
  always @(posedge fb) fb_error_ps = wrapped($realtime - ck_rise_time);

  // tables

  function automatic int accepted(input string name, input int index, input real value);
    return receiver.accept(name, index, value) + divider.accept(name, index, value)
         + coarse.accept(name, index, value) + fine.accept(name, index, value)
         + outputs.accept(name, index, value) + loop_replica.accept(name, index, value)
         + detector.accept(name, index, value) + monitor.accept(name, index, value)
         + monitor.fine.accept(name, index, value) + monitor.copy_replica.accept(name, index, value)
         + monitor.detector.accept(name, index, value);
  endfunction

  function automatic bit all_loaded();
    return receiver.complete() && divider.complete() && coarse.complete() && fine.complete()
        && outputs.complete() && loop_replica.complete() && detector.complete() && monitor.complete()
        && monitor.fine.complete() && monitor.copy_replica.complete() && monitor.detector.complete();
  endfunction

  task automatic load_tables(input string path);
    int    file, count, index, number;
    string text, name, second, third;
    /* verilator lint_off UNUSEDSIGNAL */
    string extra;
    /* verilator lint_on UNUSEDSIGNAL */
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lenvern_model: cannot open table file %s", path);
    number = 0;
    while ($fgets(text, file) != 0) begin
      number++;
      if (number == 1) begin
        if (text.substr(0, 0) != "#") $fatal(1, "%s:1: the first line must be a comment naming the generator", path);
        continue;
      end
      name = ""; second = ""; third = ""; extra = "";
      count = $sscanf(text, "%s %s %s %s", name, second, third, extra);
      if (count == 2) begin
        index = -1;
        if ($sscanf(second, "%f%s", value, extra) != 1) $fatal(1, "%s:%0d: bad value in '%s'", path, number, text);
      end else if (count == 3) begin
        if ($sscanf(second, "%d%s", index, extra) != 1 || $sscanf(third, "%f%s", value, extra) != 1)
          $fatal(1, "%s:%0d: bad index or value in '%s'", path, number, text);
      end else begin
        $fatal(1, "%s:%0d: expected 'name value' or 'name index value', found '%s'", path, number, text);
      end
      if (accepted(name, index, value) == 0) $fatal(1, "%s:%0d: no block takes '%s'", path, number, text);
    end
    $fclose(file);
    if (!all_loaded()) $fatal(1, "lenvern_model: %s leaves some table entries unset", path);
    fine_step_ps  = (fine.rise_ps[15] - fine.rise_ps[3]) / 12.0;
    tables_loaded = 1;
  endtask

  initial begin
    string path;
    if ($value$plusargs("tables=%s", path)) load_tables(path);
  end

  // assertions

  int failures = 0;

  function automatic int assertion_failures();
    return failures + coarse.failures + fine.failures + monitor.fine.failures;
  endfunction

  // lock only after three alternating fine decisions, or four in U U D D or D D U U
  logic [3:0] decisions;
  int         decision_count = 0;

  function automatic bit lock_pattern();
    return (decision_count >= 3 && decisions[2] != decisions[1] && decisions[1] != decisions[0])
        || (decision_count == 4 && decisions[3] == decisions[2] && decisions[2] != decisions[1]
            && decisions[1] == decisions[0]);
  endfunction

  always @(posedge clk_logic or negedge rst_n)
    if (!rst_n) decision_count = 0;
    else if (logic_core.fine_eval) begin
      decisions = {decisions[2:0], logic_core.early_q};
      if (decision_count < 4) decision_count++;
    end

  always @(posedge locked) begin
    assert (lock_pattern())
    else begin
      failures++;
      $error("locked rose after decisions %b (%0d of them)", decisions, decision_count);
    end
  end

  // no code change in the four logic cycles after locked falls, reset aside
  logic [COARSE_STAGES+10:0] codes_before, codes_held;
  logic                      locked_before = 1'b0;
  int                        hold_left = 0;

  always @(negedge clk_logic) begin
    if (rst_n !== 1'b1) hold_left = 0;
    else if (locked_before && !locked) begin
      hold_left  = 4;
      codes_held = codes_before;
    end
    if (hold_left > 0) begin
      assert ({coarse_sel, fine_swa, fine_swb} == codes_held)
      else begin
        failures++;
        $error("codes changed %0d logic cycles after locked fell", 4 - hold_left);
      end
      hold_left--;
    end
    codes_before  = {coarse_sel, fine_swa, fine_swb};
    locked_before = locked;
  end

  // a search that judges the top code without an early-to-late turn raises fail at that edge
  logic fail_due = 1'b0;

  always @(posedge clk_logic)
    fail_due <= rst_n && logic_core.enable && !logic_core.preset_request && !logic_core.relock_request
             && logic_core.state == logic_core.SEARCH && int'(logic_core.judged) == COARSE_STAGES - 1
             && !(!logic_core.early_q && logic_core.prev_early);

  always @(negedge clk_logic)
    if (fail_due) begin
      assert (fail)
      else begin
        failures++;
        $error("the search judged the top code with no turn and fail stayed low");
      end
    end

endmodule
