// Coarse line: delay(code) + drift from the table, inverting; the code is the one-hot select
// in force when an edge enters the line
`timescale 1ps/1fs

module coarse_line #(
    parameter int STAGES = 26
) (
    input  logic              in,
    input  logic [STAGES-1:0] sel,
    input  real               drift_ps,
    output logic              out
);

  real rise_ps [STAGES];
  real fall_ps [STAGES];
  bit  rise_set [STAGES];
  bit  fall_set [STAGES];
  int  code = -1;
  int  failures = 0;

  initial out = 1'b1;

  // one-hot select
  // With no entry or two entries selected the line passes nothing here, which the count
  // of failures makes visible.
  always @(sel) begin
    if ((^sel) !== 1'bx) begin
      assert ($onehot(sel)) code = $clog2(sel);
      else begin
        failures++;
        code = -1;
        $error("coarse select %b is not one-hot", sel);
      end
    end
  end

  always @(posedge in) if (code >= 0) out <= #(rise_ps[code] + drift_ps) 1'b0;
  always @(negedge in) if (code >= 0) out <= #(fall_ps[code] + drift_ps) 1'b1;

  function automatic int accept(input string name, input int index, input real value);
    if (index < 0 || index >= STAGES) return 0;
    if (name == "coarse_rise") begin rise_ps[index] = value; rise_set[index] = 1; return 1; end
    if (name == "coarse_fall") begin fall_ps[index] = value; fall_set[index] = 1; return 1; end
    return 0;
  endfunction

  function automatic bit complete();
    for (int i = 0; i < STAGES; i++) if (!rise_set[i] || !fall_set[i]) return 0;
    return 1;
  endfunction

endmodule
