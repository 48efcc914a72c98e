// Receiver path: rx and rxbuf from the ref_in pin to the buffered reference ck
`timescale 1ps/1fs

module rx_path (
    input  logic ref_in,
    output logic ck
);

  real rise_ps, fall_ps;
  bit  rise_set, fall_set;

  initial ck = 1'b0;

  always @(posedge ref_in) ck <= #(rise_ps) 1'b1;
  always @(negedge ref_in) ck <= #(fall_ps) 1'b0;

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == "rx_rise") begin rise_ps = value; rise_set = 1; return 1; end
    if (name == "rx_fall") begin fall_ps = value; fall_set = 1; return 1; end
    return 0;
  endfunction

  function automatic bit complete();
    return rise_set && fall_set;
  endfunction

endmodule
