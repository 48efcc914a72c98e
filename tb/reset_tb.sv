// Reset test of lenvern_logic: unknown inputs until reset, every output bit known after release
`timescale 1ns/1ps

module reset_tb;

  localparam int STAGES       = 26;
  localparam int RESET_EDGES  = 3;
  localparam int CHECK_CYCLES = 256;
  localparam int PORTS        = 10;

  logic              clk = 1'bx;
  logic              rst_n = 1'bx;
  logic              early = 1'bx;
  logic              mon_early = 1'bx;
  logic [2:0]        reg_addr = 3'bx;
  logic [7:0]        reg_wdata = 8'bx;
  logic              reg_we = 1'bx;
  logic [7:0]        reg_rdata;
  logic              locked, fail, lol;
  logic [STAGES-1:0] coarse_sel;
  logic [4:0]        fine_swa, mon_swa;
  logic [5:0]        fine_swb, mon_swb;
  logic              mon_en;

  lenvern_logic #(.COARSE_STAGES(STAGES)) dut (.*);

  // clock from the assertion of reset
  initial begin
    @(negedge rst_n);
    clk = 1'b0;
    forever #5 clk = !clk;
  end

  // loop model
  // Delay in tenths of t_d against a balance of 137.3 with a period of 180,
  // the copy matched to the loop, so the loop locks and the monitor reads
  // within the check. The search fails a reference without a period.
  function automatic int position(input logic [31:0] onehot);
    for (int i = 0; i < 32; i++) if (onehot[i] === 1'b1) return i;
    return -1;
  endfunction

  function automatic logic decision(input logic [STAGES-1:0] coarse, input logic [4:0] swa,
                                    input logic [5:0] swb);
    int b, c;
    real error;
    c = position(32'(swa));
    b = position(32'(swb)) + 1 - c;
    error = 10.0 * position(32'(coarse)) + 2 * b + 5 * c - 137.3;
    error = error - 180.0 * $floor(error / 180.0 + 0.5);
    return error < 0.0;
  endfunction

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      early     <= decision(coarse_sel, fine_swa, fine_swb);
      mon_early <= decision(coarse_sel, mon_swa, mon_swb);
    end
  end

  // Icarus misreads $isunknown and $countones of an expression, so each port
  // is copied into a variable and counted bit by bit.
  function automatic int unknown_bits(input logic [31:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  string names[PORTS] = '{"reg_rdata", "locked", "fail", "lol", "coarse_sel", "fine_swa", "fine_swb",
                          "mon_swa", "mon_swb", "mon_en"};
  int    port_unknown[PORTS];
  int    port_first[PORTS];
  int    unknown_outputs = 0;
  int    counted;
  logic [31:0] value;

  task automatic count_port(input int port, input logic [31:0] port_value, input int width, input int cycle);
    logic [31:0] copy;
    int          bits;
    copy = port_value;
    bits = unknown_bits(copy, width);
    if (bits != 0 && port_unknown[port] == 0) port_first[port] = cycle;
    port_unknown[port] += bits;
    unknown_outputs    += bits;
  endtask

  initial begin
    foreach (port_unknown[i]) begin
      port_unknown[i] = 0;
      port_first[i]   = -1;
    end

    // inputs unknown, then known from the assertion
    #20;
    rst_n     = 1'b0;
    early     = 1'b0;
    mon_early = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    reg_we    = 1'b0;
    repeat (RESET_EDGES) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // W = 2 after the synchroniser, then every register read in turn
    counted = 0;
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(posedge clk);
      #2;
      value = 32'(reg_rdata);        count_port(0, value, 8, cycle);
      value = 32'(locked);           count_port(1, value, 1, cycle);
      value = 32'(fail);             count_port(2, value, 1, cycle);
      value = 32'(lol);              count_port(3, value, 1, cycle);
      value = coarse_sel[25:0];      count_port(4, value, 26, cycle);
      value = 32'(fine_swa);         count_port(5, value, 5, cycle);
      value = 32'(fine_swb);         count_port(6, value, 6, cycle);
      value = 32'(mon_swa);          count_port(7, value, 5, cycle);
      value = 32'(mon_swb);          count_port(8, value, 6, cycle);
      value = 32'(mon_en);           count_port(9, value, 1, cycle);
      counted++;

      @(negedge clk);
      reg_we    = cycle == 4;
      reg_wdata = 8'h15;
      reg_addr  = cycle == 4 ? 3'd0 : 3'(cycle);
    end

    for (int i = 0; i < PORTS; i++)
      if (port_unknown[i] != 0)
        $display("unknown: %s, %0d bit-cycles, first at cycle %0d after release", names[i], port_unknown[i],
                 port_first[i]);
    $display("checked %0d cycles of %0d output bits, locked %0b, monitor reading valid %0b", counted, 60,
             locked, dut.reading_valid);
    if (counted != CHECK_CYCLES) $fatal(1, "reset test ended after %0d of %0d cycles", counted, CHECK_CYCLES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // a hung run prints no count
  initial begin
    #100us;
    $fatal(1, "reset test did not finish");
  end

endmodule
