// Replica of the output and input paths, from the line to the detector's data input
`timescale 1ps/1fs

module replica #(
    parameter string TABLE = "replica"
) (
    input  logic line,
    input  real  extra_ps,
    output logic fb
);

  real rise_ps, fall_ps;
  bit  rise_set, fall_set;

  initial fb = 1'b0;

  always @(posedge line) fb <= #(rise_ps + extra_ps) 1'b1;
  always @(negedge line) fb <= #(fall_ps + extra_ps) 1'b0;

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == {TABLE, "_rise"}) begin rise_ps = value; rise_set = 1; return 1; end
    if (name == {TABLE, "_fall"}) begin fall_ps = value; fall_set = 1; return 1; end
    return 0;
  endfunction

  function automatic bit complete();
    return rise_set && fall_set;
  endfunction

endmodule
