// Fine line: delay(code) from the table, non-inverting; the code is decoded from the one-hot
// crossings into chain B (swa, position c) and chain A (swb, position b + c), code = 2b + 5c - 4
`timescale 1ps/1fs

module fine_line (
    input  logic       in,
    input  logic       en,
    input  logic [4:0] swa,
    input  logic [5:0] swb,
    output logic       out
);

  localparam int CODES = 19;

  real rise_ps [CODES];
  real fall_ps [CODES];
  bit  rise_set [CODES];
  bit  fall_set [CODES];
  int  code = -1;
  int  failures = 0;

  // en low holds the cell's first chain node high, as a high input would
  logic entry;
  assign entry = in | ~en;

  initial out = 1'b1;

  always @(swa or swb) begin
    int b, c;
    if ((^{swa, swb}) !== 1'bx) begin
      c = $clog2(swa);
      b = $clog2(swb) + 1 - c;
      assert ($onehot(swa) && $onehot(swb) && b >= 0 && b <= 4 && 2 * b + 5 * c - 4 >= 0 && 2 * b + 5 * c - 4 < CODES)
        code = 2 * b + 5 * c - 4;
      else begin
        failures++;
        code = -1;
        $error("fine selects swa %b swb %b are no code", swa, swb);
      end
    end
  end

  always @(negedge entry) if (code >= 0) out <= #(rise_ps[code]) 1'b0;
  always @(posedge entry) if (code >= 0) out <= #(fall_ps[code]) 1'b1;

  function automatic int accept(input string name, input int index, input real value);
    if (index < 0 || index >= CODES) return 0;
    if (name == "fine_rise") begin rise_ps[index] = value; rise_set[index] = 1; return 1; end
    if (name == "fine_fall") begin fall_ps[index] = value; fall_set[index] = 1; return 1; end
    return 0;
  endfunction

  function automatic bit complete();
    for (int i = 0; i < CODES; i++) if (!rise_set[i] || !fall_set[i]) return 0;
    return 1;
  endfunction

endmodule
