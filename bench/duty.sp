lenvern duty cycle: the assembled core at fixed codes, high time at each node from the line to the pads
* Run by bench/duty.py, which writes run.spice (.param lines and the rails' start levels) and
* codes.spice (the corner's lock code, each select rising to its level with the logic's edge).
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

* rails at their loaded levels, as in the loop bench
.ic v(xdll.vdd_coarse)={vcoarse0} v(xdll.vdd_line)={vline0} v(xdll.vdd_copy)={vcopy0}

* No device bypass, as in the loop deck.
.option method=trap
.option reltol=2e-3 vntol=1e-4 abstol=1e-10 chgtol=1e-12
* The nodes from the reference clock through the fine cell's last two stages and finebuf to the
* pads and the replica's output, in path order; each driver's first stage is the first gate on vdd.
.save v(ref_in) v(xdll.ck) v(xdll.cout) v(xdll.xfine.a5) v(xdll.xfine.an6) v(xdll.fout)
+ v(xdll.xfinebuf.inb) v(xdll.xfinebuf.q) v(xdll.xfinebuf.qb) v(xdll.xfinebuf.o1) v(xdll.xfinebuf.o2) v(xdll.line)
+ v(xdll.xdqs.s1) v(xdll.xclk.s1)
+ v(xdll.xrep.xdrv.s1) v(dqs_pad) v(clk_wr) v(xdll.fb) v(xdll.vdd_line) v(xdll.vdd_coarse) i(vcore)
.tran {tstep} {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata duty.txt v(ref_in) v(xdll.ck) v(xdll.cout) v(xdll.xfine.a5) v(xdll.xfine.an6) v(xdll.fout)
+ v(xdll.xfinebuf.inb) v(xdll.xfinebuf.q) v(xdll.xfinebuf.qb) v(xdll.xfinebuf.o1) v(xdll.xfinebuf.o2) v(xdll.line)
+ v(xdll.xdqs.s1) v(xdll.xclk.s1)
+ v(xdll.xrep.xdrv.s1) v(dqs_pad) v(clk_wr) v(xdll.fb) v(xdll.vdd_line) v(xdll.vdd_coarse) i(vcore)
.endc
.end
