lenvern delay tables: the assembled core at fixed codes
* Run by bench/model.py, which writes run.spice (.param period tstep tstop and the rails' start
* levels vcoarse0 vline0 vcopy0) and codes.spice
* (static coarse, fine and copy selects at the corner's lock code).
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

* loads, as in the loop bench
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* selects; the copy idles with mon_en low, as before lock
.include codes.spice
vmon mon_en 0 0
xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* The rails start at their loaded levels at the lock code (run.spice, from the lock codes'
* file), the copy's with mon_en low; from the idle operating point they take 20 periods or
* more to settle.
.ic v(xdll.vdd_coarse)={vcoarse0} v(xdll.vdd_line)={vline0} v(xdll.vdd_copy)={vcopy0}

* No device bypass, as in the loop deck: it moved the pad and the detector skew by up to 0.9 ps at ss.
.option method=trap
.save v(ref_in) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr) v(xdll.fb) v(xdll.vdd_coarse) v(xdll.vdd_line) v(xdll.vdd_copy)
.tran {tstep} {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata dll.txt v(ref_in) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr) v(xdll.fb) v(xdll.vdd_coarse) v(xdll.vdd_line)
+ v(xdll.vdd_copy)
.endc
.end
