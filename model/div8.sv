// Divide-by-8: clk_logic high for reference edges 0 to 3, clk_capture in the ck low half after
// edge capture_edge (6 by design) until the next edge; each output edge follows its ck edge by
// the table's delay
`timescale 1ps/1fs

module div8 (
    input  logic ck,
    output logic clk_logic,
    output logic clk_capture
);

  real logic_rise_ps, logic_fall_ps, capture_rise_ps, capture_fall_ps;
  int  capture_edge = -1;
  bit [4:0] loaded = '0;
  int  count = 0;

  initial begin
    clk_logic   = 1'b0;
    clk_capture = 1'b0;
  end

  // count is the number of the reference edge that comes next
  always @(posedge ck) begin
    if (count == 0) clk_logic <= #(logic_rise_ps) 1'b1;
    if (count == 4) clk_logic <= #(logic_fall_ps) 1'b0;
    if (count == (capture_edge + 1) % 8) clk_capture <= #(capture_fall_ps) 1'b0;
    count = (count + 1) % 8;
  end

  always @(negedge ck) if ((count + 7) % 8 == capture_edge) clk_capture <= #(capture_rise_ps) 1'b1;

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == "logic_rise") begin logic_rise_ps = value; loaded[0] = 1'b1; end
    else if (name == "logic_fall") begin logic_fall_ps = value; loaded[1] = 1'b1; end
    else if (name == "capture_edge" && value >= 0 && value <= 7 && value == $floor(value)) begin capture_edge = $rtoi(value); loaded[2] = 1'b1; end
    else if (name == "capture_rise") begin capture_rise_ps = value; loaded[3] = 1'b1; end
    else if (name == "capture_fall") begin capture_fall_ps = value; loaded[4] = 1'b1; end
    else return 0;
    return 1;
  endfunction

  function automatic bit complete();
    return &loaded;
  endfunction

endmodule
