// Fine line output buffer (inverting) and the two drivers: DQS into 2 pF, clk_wr into 100 fF
`timescale 1ps/1fs

module finebuf_drivers (
    input  logic fout,
    output logic line,
    output logic dqs_pad,
    output logic clk_wr
);

  real finebuf_rise_ps, finebuf_fall_ps, dqs_rise_ps, dqs_fall_ps, clk_wr_rise_ps, clk_wr_fall_ps;
  bit [5:0] loaded = '0;

  initial begin
    line    = 1'b0;
    dqs_pad = 1'b0;
    clk_wr  = 1'b0;
  end

  always @(negedge fout) line <= #(finebuf_rise_ps) 1'b1;
  always @(posedge fout) line <= #(finebuf_fall_ps) 1'b0;

  always @(posedge line) dqs_pad <= #(dqs_rise_ps) 1'b1;
  always @(negedge line) dqs_pad <= #(dqs_fall_ps) 1'b0;

  always @(posedge line) clk_wr <= #(clk_wr_rise_ps) 1'b1;
  always @(negedge line) clk_wr <= #(clk_wr_fall_ps) 1'b0;

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == "finebuf_rise") begin finebuf_rise_ps = value; loaded[0] = 1'b1; end
    else if (name == "finebuf_fall") begin finebuf_fall_ps = value; loaded[1] = 1'b1; end
    else if (name == "dqs_rise") begin dqs_rise_ps = value; loaded[2] = 1'b1; end
    else if (name == "dqs_fall") begin dqs_fall_ps = value; loaded[3] = 1'b1; end
    else if (name == "clk_wr_rise") begin clk_wr_rise_ps = value; loaded[4] = 1'b1; end
    else if (name == "clk_wr_fall") begin clk_wr_fall_ps = value; loaded[5] = 1'b1; end
    else return 0;
    return 1;
  endfunction

  function automatic bit complete();
    return &loaded;
  endfunction

endmodule
