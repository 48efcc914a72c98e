lenvern code switching at fixed codes, 800 MHz
* Run by bench/switching.py, which writes run.spice (.param and .csparam lines) and selects.spice
* (the select wires of one case) in the run folder.
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include {ROOT}/spice/mondet.spice
.include {ROOT}/spice/dll.spice
.include run.spice

* supplies
vcore vdd 0 {vdd}
vdqs vdd_dqs 0 {vdd}

* controller clock, pin and loads as in the loop bench
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* Logic stand-in: one flop on clk_logic through the loop's bridges. It switches the selects at
* the first clk_logic edge after tarm. Its clock-to-out is d_cosim's 1 ns in the loop plus the
* instant's offset, and the dac_bridge gives the loop's 150 ps select edges.
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
.model flop d_dff(clk_delay={1n+offset-1p} rise_delay=1p fall_delay=1p ic=0)
varm arm 0 pulse(0 {vdd} {tarm} 10p 10p 1 2)
ain [clk_logic arm] [d_clk d_arm] tologic
aflop d_arm d_clk null null d_new d_old flop

* Select wires of the case: static lines from level sources, as in the breakdown bench, and the
* lines that switch from d_old and d_new through fromlogic. sw_old and sw_new are spare outputs
* of the same bridges, for the switch instant. The copy is idle, mon_en low.
.include selects.spice

.option method=trap
* No device bypass, as in the loop deck: it moves the detector's hold band.
.tran {tstep} {tstop}
.save v(ref_in) v(xdll.ck) v(xdll.fb) v(xdll.xpd.hold) v(dqs_pad) v(clk_logic) v(xdll.clk_capture)
+ v(early) v(sw_new) v(sw_old)

* Stop tafter after the new selects cross mid-rail; tstop bounds a run whose switch never comes.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
stop when v(sw_new) > $&vh
run
let tend = time[length(time)-1] + tafter
delete all
stop when time > $&tend
resume
wrdata waves.txt v(ref_in) v(xdll.ck) v(xdll.fb) v(xdll.xpd.hold) v(dqs_pad) v(clk_logic)
+ v(xdll.clk_capture) v(early) v(sw_new) v(sw_old)
.endc
.end
