// Bang-bang detector: sense amplifier, SR latch and capture flop
//
// At each rising clk the amplifier reads the level of d at clk + offset and the latch takes it
// decide_ps later; early is 1 when d was already high. For a d edge within half the resolution
// window of that instant the latch keeps its last decision, as the transistor detector does:
// its table sweeps turn at skews a window apart in the two directions. A sense of -1 inverts
// the decision, as the table measures it on a detector whose input arms are crossed. A detector
// whose sweeps never turn has a sense of 0 and gives its one decision, bbpd_stuck, at every skew.
// clk_capture copies the latch to early capture_ps after its rising edge.
`timescale 1ps/1fs

module bbpd (
    input  logic clk,
    input  logic d,
    input  logic capclk,
    output logic early
);

  real offset_ps, window_ps, decide_ps, capture_ps;
  real  sense_value = 0.0;
  int   stuck = -1;
  bit [5:0] loaded = '0;

  // recent data edges, newest first
  real  edge_time  [4];
  logic edge_value [4];
  int   edge_count = 0;

  logic latch = 1'b0;
  int   undecided = 0;

  initial early = 1'b0;

  always @(d) begin
    for (int i = 3; i > 0; i--) begin
      edge_time[i]  = edge_time[i-1];
      edge_value[i] = edge_value[i-1];
    end
    edge_time[0]  = $realtime;
    edge_value[0] = d;
    if (edge_count < 4) edge_count++;
  end

  // level of d at the sampling instant, or the last decision inside the window
  function automatic logic decision(input real instant);
    logic level;
    if (stuck >= 0) return stuck[0];
    level = (edge_count == 0) ? d : ~edge_value[edge_count-1];
    for (int i = edge_count - 1; i >= 0; i--) begin
      if (edge_time[i] <= instant) level = edge_value[i];
      if (edge_time[i] > instant - window_ps / 2 && edge_time[i] < instant + window_ps / 2) begin
        undecided++;
        return latch;
      end
    end
    return (sense_value < 0.0) ? ~level : level;
  endfunction

  always @(posedge clk) begin : sense
    real instant;
    instant = $realtime + offset_ps;
    #(decide_ps) latch = decision(instant);
  end

  always @(posedge capclk) early <= #(capture_ps) latch;

  function automatic int accept(input string name, input int index, input real value);
    if (index >= 0) return 0;
    if (name == "bbpd_offset") begin offset_ps = value; loaded[0] = 1'b1; end
    else if (name == "bbpd_window") begin window_ps = value; loaded[1] = 1'b1; end
    else if (name == "bbpd_decide") begin decide_ps = value; loaded[2] = 1'b1; end
    else if (name == "bbpd_capture") begin capture_ps = value; loaded[3] = 1'b1; end
    else if (name == "bbpd_sense") begin
      if (value != 1.0 && value != -1.0 && value != 0.0) $fatal(1, "bbpd_sense %f is not 1, -1 or 0", value);
      sense_value = value; loaded[4] = 1'b1;
    end
    else if (name == "bbpd_stuck") begin
      if (value != 1.0 && value != 0.0 && value != -1.0) $fatal(1, "bbpd_stuck %f is not 1, 0 or -1", value);
      stuck = $rtoi(value); loaded[5] = 1'b1;
    end
    else return 0;
    return 1;
  endfunction

  function automatic bit complete();
    if (&loaded && ((sense_value == 0.0) != (stuck >= 0)))
      $fatal(1, "bbpd_sense %f does not agree with bbpd_stuck %0d", sense_value, stuck);
    return &loaded;
  endfunction

endmodule
