// Run of lenvern_model from a table file, for bench/model.py
//
// Reset is pulsed before the first clk_logic edge, as in the transistor loop's harness. Without
// +preset_cycle the loop starts from reset and the run ends HOLD_CYCLES logic cycles after lock
// or at +cycles; with it, the control write loads the preset codes (the parameters) in that
// logic cycle and turns the monitor on one cycle after lock, as the harness does, and the run
// lasts +cycles logic cycles. +log writes decisions.txt in the harness's format and edges.txt
// (every ref_in and dqs_pad rising edge, in ps).
`timescale 1ps/1fs

module lenvern_model_run #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE   = 9
);

  localparam int HOLD_CYCLES = 4;
  localparam logic [7:0] CONTROL_PRESET  = 8'h19;
  localparam logic [7:0] CONTROL_MONITOR = 8'h15;

  logic       rst_n;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we, clk_logic, locked, fail;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;
  logic       lol;
  /* verilator lint_on UNUSEDSIGNAL */

  lenvern_model #(
      .PRESET_COARSE_RESET(PRESET_COARSE),
      .PRESET_FINE_RESET  (PRESET_FINE)
  ) dut (.*);

  int  cycles, preset_cycle, cycle, lock_age, lock_cycles, file, edges;
  bit  logging;
  real period_ps;

  initial begin
    if (!$test$plusargs("tables=")) $fatal(1, "lenvern_model_run: give +tables=PATH");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "lenvern_model_run: give +cycles=N (logic cycles)");
    if ($value$plusargs("period_ps=%f", period_ps)) dut.period_ps = period_ps;
    if (!$value$plusargs("preset_cycle=%d", preset_cycle)) preset_cycle = -1;
    logging = $test$plusargs("log") != 0;
    if (logging) begin
      file  = $fopen("decisions.txt", "w");
      edges = $fopen("edges.txt", "w");
    end
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #99 rst_n = 1'b1;
  end

  // cycle and lock age
  always_ff @(posedge clk_logic or negedge rst_n)
    if (!rst_n) begin
      cycle    <= 0;
      lock_age <= 0;
    end else begin
      cycle <= cycle + 1;
      if (locked || lock_age != 0) lock_age <= lock_age + 1;
    end

  // register writes
  always_comb begin
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    if (preset_cycle >= 0 && cycle == preset_cycle) begin
      reg_we    = 1'b1;
      reg_wdata = CONTROL_PRESET;
    end else if (preset_cycle >= 0 && lock_age == 1) begin
      reg_we    = 1'b1;
      reg_wdata = CONTROL_MONITOR;
    end
  end

  // logs
  always @(negedge clk_logic)
    if (logging) begin
      if (cycle == preset_cycle) $fdisplay(file, "preset %0d", cycle);
      $fdisplay(file, "%0d %0d %0d %s %0d %0d %0d", cycle, $rtoi($realtime), dut.logic_core.early_q,
                !dut.logic_core.fine_eval ? "-" : dut.logic_core.early_q ? "U" : "D",
                dut.logic_core.coarse, dut.logic_core.fine_code, locked);
    end

  always @(posedge dut.ref_in) if (logging) $fdisplay(edges, "ref %0.3f", $realtime);
  always @(posedge dut.dqs_pad) if (logging) $fdisplay(edges, "pad %0.3f", $realtime);

  // lock from reset
  initial lock_cycles = -1;

  always @(posedge locked)
    if (preset_cycle < 0 && lock_cycles < 0) lock_cycles = dut.ref_cycles;

  // end of the run
  always @(posedge clk_logic) begin
    if (cycle >= cycles || (preset_cycle < 0 && lock_cycles >= 0 && lock_age >= HOLD_CYCLES)) begin
      if (preset_cycle < 0) begin
        if (lock_cycles >= 0) $display("lock_cycles = %0d", lock_cycles);
        else $display("lock_cycles = none within %0d reference cycles", dut.ref_cycles);
      end
      $display("ref_cycles = %0d", dut.ref_cycles);
      $display("locked = %0d", locked);
      $display("fail = %0d", fail);
      $display("codes = %0d %0d", dut.logic_core.coarse, dut.logic_core.fine_code);
      $display("pad_error_ps = %0.3f", dut.pad_error_ps);
      $display("fb_error_ps = %0.3f", dut.fb_error_ps);
      $display("fine_step_ps = %0.3f", dut.fine_step_ps);
      $display("undecided = %0d", dut.detector.undecided);
      $display("assertion_failures = %0d", dut.assertion_failures());
      if (logging) begin
        $fclose(file);
        $fclose(edges);
      end
      $finish;
    end
  end

endmodule
