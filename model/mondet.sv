// Monitor path: the copy of the fine cell, its finebuf with dummy driver loads, its replica and
// its detector; copy_offset_ps adds to the copy's path alone
`timescale 1ps/1fs

module mondet (
    input  logic       in,
    input  logic       en,
    input  logic [4:0] swa,
    input  logic [5:0] swb,
    input  logic       clk,
    input  logic       capclk,
    input  real        copy_offset_ps,
    output logic       early
);

  logic fout, line, fb;
  real  finebuf_rise_ps, finebuf_fall_ps;
  bit [1:0] loaded = '0;

  fine_line fine (.in, .en, .swa, .swb, .out(fout));

  initial line = 1'b0;

  always @(negedge fout) line <= #(finebuf_rise_ps) 1'b1;
  always @(posedge fout) line <= #(finebuf_fall_ps) 1'b0;

  replica #(.TABLE("mon_replica")) copy_replica (.line, .extra_ps(copy_offset_ps), .fb);

  bbpd detector (.clk, .d(fb), .capclk, .early);

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == "mon_finebuf_rise") begin finebuf_rise_ps = value; loaded[0] = 1'b1; end
    else if (name == "mon_finebuf_fall") begin finebuf_fall_ps = value; loaded[1] = 1'b1; end
    else return 0;
    return 1;
  endfunction

  function automatic bit complete();
    return &loaded;
  endfunction

endmodule
