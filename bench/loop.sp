lenvern closed loop on transistors, 800 MHz
* Run by bench/loop.py, which writes run.spice (.param lines) and logic.vvp in the run folder.
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include {ROOT}/spice/mondet.spice
.include {ROOT}/spice/dll.spice
.include run.spice

* supplies
vcore vdd 0 {vdd}
vdqs vdd_dqs 0 {vdd}

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* loads
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* The rails start at their levels at the lock code (run.spice, from the lock codes' file), as
* after the reset hold; from the idle operating point vdd_coarse takes 30 periods or more.
.ic v(xdll.vdd_coarse)={vcoarse0} v(xdll.vdd_line)={vline0} v(xdll.vdd_copy)={vcopy0}

* Logic in Icarus. Its flops drive the select wires through the bridges' 150 ps edges.
* One threshold at vdd/2: a band between two would pass X, and 0-X-1 is two rising edges in Verilog.
* The 1 ns output delay stands for the standard-cell flops' clock-to-Q and select buffering at ss;
* it is also d_cosim's default, which the loop has always run with.
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=1n
ain [clk_logic early mon_early] [d_clk d_early d_mon] tologic
alogic [d_clk d_early d_mon]
+ [d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13
+ d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_swa4 d_swa3 d_swa2 d_swa1 d_swa0 d_swb6 d_swb5 d_swb4 d_swb3 d_swb2 d_swb1
+ d_mswa4 d_mswa3 d_mswa2 d_mswa1 d_mswa0 d_mswb6 d_mswb5 d_mswb4 d_mswb3 d_mswb2 d_mswb1 d_mon_en d_locked] logic
aout [d_sel25 d_sel24 d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16 d_sel15 d_sel14 d_sel13
+ d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_swa4 d_swa3 d_swa2 d_swa1 d_swa0 d_swb6 d_swb5 d_swb4 d_swb3 d_swb2 d_swb1
+ d_mswa4 d_mswa3 d_mswa2 d_mswa1 d_mswa0 d_mswb6 d_mswb5 d_mswb4 d_mswb3 d_mswb2 d_mswb1 d_mon_en d_locked]
+ [sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13
+ sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ swa4 swa3 swa2 swa1 swa0 swb6 swb5 swb4 swb3 swb2 swb1
+ mswa4 mswa3 mswa2 mswa1 mswa0 mswb6 mswb5 mswb4 mswb3 mswb2 mswb1 mon_en locked] fromlogic

.option method=trap
* Newton tolerances looser than the defaults. At 1e-12 A and 1e-14 C about one time point in ten
* ran out of iterations and was retried at a shorter step; with these the run keeps to the 5 ps
* grid and needs 24% fewer iterations, and the assembled core's edges at fixed codes move by
* 0.03 ps or less at tt and ss, against 0.7 to 0.9 ps at ss for halving the step.
.option reltol=2e-3 vntol=1e-4 abstol=1e-10 chgtol=1e-12
* No device bypass. It saved 15% of CPU but moved the detector's hold band, and at ss it kept
* the detector reading early for periods 4 to 9 after a fine step instead of 2 and 3.
.tran {tstep} {tstop}
.csparam tstop={tstop}
.csparam thold={thold}

* Only the measured vectors are kept. The kit's models take about 1.5 GB before the first time
* step, and saving every node added about 5 MB per simulated ns on top.
.save v(ref_in) v(dqs_pad) v(clk_wr) i(vcore) v(locked) v(mon_en) v(xdll.vdd_copy) v(xdll.vdd_line)

* Lock, then mon_en, then stop thold later; tstop bounds a loop that never gets there.
* A resume after a run that reached tstop or aborted starts the transient again from time zero,
* where d_cosim finds its simulation already run and ngspice waits for ever, so each resume
* follows only a stop that its own condition made.
.control
set num_threads=1
stop when v(locked) > 0.9
run
let last = length(time) - 1
let stopped = 0
if time[last] lt tstop
  let level = v(locked)
  if level[last] gt 0.9
    let stopped = 1
  end
end
if stopped
  delete all
  stop when v(mon_en) > 0.9
  resume
  let last = length(time) - 1
  let stopped = 0
  if time[last] lt tstop
    let level = v(mon_en)
    if level[last] gt 0.9
      let stopped = 1
    end
  end
end
if stopped
  let tend = time[last] + thold
  delete all
  stop when time > $&tend
  resume
end
wrdata waves.txt v(ref_in) v(dqs_pad) v(clk_wr) i(vcore) v(locked) v(mon_en) v(xdll.vdd_copy) v(xdll.vdd_line)
.endc
.end
