// Loop logic wrapper for the transistor loop bench (ngspice d_cosim, Icarus)
//
// Reset is pulsed before the first clk edge, and the preset registers come out of reset
// holding PRESET_COARSE and PRESET_FINE, so one control write loads them (monitor
// enable off, window code 1). With PRESET_LOAD at 0 that write loads nothing, and the
// logic searches from reset at coarse 0, fine 3. A second write in the first locked
// cycle turns the monitor on, and the logic raises mon_en at the edge after it, two
// cycles after locked rose. Cycles count clk rising edges after reset; the log
// decisions.txt has a line "preset N" for the cycle N in which the preset load is on
// the register port (none without it), then one line a cycle: cycle, time in ps, early as registered at the start of the
// cycle, the fine counter's action on it at the end of the cycle (U, D or -), coarse
// code, fine code and locked, the last three as in force during the cycle.
`timescale 1ps/1ps

module loop_harness #(
    parameter int COARSE_STAGES = 26,
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE   = 9,
    parameter bit PRESET_LOAD   = 1'b1
) (
    input  logic                     clk,
    input  logic                     early,
    input  logic                     mon_early,
    output logic [COARSE_STAGES-1:0] coarse_sel,
    output logic [4:0]               fine_swa,
    output logic [5:0]               fine_swb,
    output logic [4:0]               mon_swa,
    output logic [5:0]               mon_swb,
    output logic                     mon_en,
    output logic                     locked
);

  // control words: enable, preset load or not, window code 1 (W = 2), monitor off or on
  localparam logic [7:0] CONTROL_PRESET  = 8'h19;
  localparam logic [7:0] CONTROL_START   = 8'h11;
  localparam logic [7:0] CONTROL_MONITOR = 8'h15;

  // The synchroniser releases the logic after cycle 2, so the first write goes out then.
  localparam int unsigned PRESET_CYCLE = 2;

  logic       rst_n;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;
  logic       fail, lol;
  /* verilator lint_on UNUSEDSIGNAL */

  lenvern_logic #(
      .COARSE_STAGES      (COARSE_STAGES),
      .PRESET_COARSE_RESET(PRESET_COARSE),
      .PRESET_FINE_RESET  (PRESET_FINE)
  ) u_logic (.*);

  // reset pulse
  // It falls at 1 ps rather than at time zero, where a fall from x races the flops'
  // sensitivity lists. The first reference edge reaches the divider after 1.25 ns.
  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #99 rst_n = 1'b1;
  end

  // cycle and lock age
  int unsigned cycle, lock_age;

  always_ff @(posedge clk or negedge rst_n)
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
    // The monitor enable resets to 1, so a run from reset turns it off here too, and mon_en
    // rises two cycles after locked in either kind of run.
    if (cycle == PRESET_CYCLE) begin
      reg_we    = 1'b1;
      reg_wdata = PRESET_LOAD ? CONTROL_PRESET : CONTROL_START;
    end else if (locked && lock_age == 0) begin
      reg_we    = 1'b1;
      reg_wdata = CONTROL_MONITOR;
    end
  end

  // decision log
  int log_file;

  initial log_file = $fopen("decisions.txt", "w");

  always @(negedge clk) begin
    if (PRESET_LOAD && cycle == PRESET_CYCLE) $fdisplay(log_file, "preset %0d", cycle);
    $fdisplay(log_file, "%0d %0d %0d %s %0d %0d %0d", cycle, $time, u_logic.early_q,
              !u_logic.fine_eval ? "-" : u_logic.early_q ? "U" : "D",
              u_logic.coarse, u_logic.fine_code, locked);
    $fflush(log_file);
  end

endmodule
