// Loop logic wrapper for the transistor loop bench (ngspice d_cosim, Icarus)
//
// It holds reset for two clk cycles, loads the preset codes given as
// PRESET_COARSE and PRESET_FINE and writes one line a cycle to decisions.txt:
// cycle, time in ps, early as registered at the start of the cycle, the fine counter's
// action on it at the end of the cycle (U, D or -), coarse code, fine code and
// locked, the last three as in force during the cycle.
`timescale 1ps/1ps

module loop_harness #(
    parameter int COARSE_STAGES = 26
) (
    input  logic                     clk,
    input  logic                     early,
    input  logic                     mon_early,
    output logic [COARSE_STAGES-1:0] coarse_sel,
    output logic [4:0]               fine_swa,
    output logic [5:0]               fine_swb,
    output logic [4:0]               mon_swa,
    output logic [5:0]               mon_swb,
    output logic                     locked
);

  logic       rst_n;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;
  logic       fail, lol;
  /* verilator lint_on UNUSEDSIGNAL */

  lenvern_logic #(.COARSE_STAGES(COARSE_STAGES)) u_logic (.*);

  // start-up script
  // The synchroniser releases the logic two edges after rst_n, so the writes
  // start at cycle 5.
  // The harness counts from time zero and has no reset of its own.
  /* verilator lint_off PROCASSINIT */
  int unsigned cycle = 0;
  /* verilator lint_on PROCASSINIT */

  always_ff @(posedge clk) cycle <= cycle + 1;

  always_comb begin
    rst_n     = cycle >= 2;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    case (cycle)
      5: begin reg_we = 1'b1; reg_addr = 3'd5; reg_wdata = 8'(`PRESET_COARSE); end
      6: begin reg_we = 1'b1; reg_addr = 3'd6; reg_wdata = 8'(`PRESET_FINE);   end
      7: begin reg_we = 1'b1; reg_addr = 3'd0; reg_wdata = 8'h59;             end  // enable, preset load
      default: ;
    endcase
  end

  // decision log
  int log_file;

  initial log_file = $fopen("decisions.txt", "w");

  always @(negedge clk) begin
    if (cycle == 7) $fdisplay(log_file, "preset %0d", cycle);
    $fdisplay(log_file, "%0d %0d %0d %s %0d %0d %0d", cycle, $time, u_logic.early_q,
              !u_logic.fine_eval ? "-" : u_logic.early_q ? "U" : "D",
              u_logic.coarse, u_logic.fine_code, locked);
    $fflush(log_file);
  end

endmodule
