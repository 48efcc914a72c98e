lenvern delay tables: fine cell at stepped codes
* Run by bench/model.py, which writes run.spice (.param period tstep tstop and the rails' start
* levels vcoarse0 vline0 vcopy0) and codes.spice
* (the swa and swb sources for one run of consecutive codes, eight periods a code).
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include run.spice

* supplies; the lines run from linereg's rails, as in the dll
vcore vdd 0 {vdd}
xreg vdd vdd_coarse vdd_line vdd_copy 0 linereg
* The rails start at their loaded levels at the lock code (run.spice, from the lock codes'
* file); from the idle operating point they take 20 periods or more to settle.
.ic v(vdd_coarse)={vcoarse0} v(vdd_line)={vline0} v(vdd_copy)={vcopy0}

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrx ref_in rxo vdd 0 rx
xrxbuf rxo ck vdd 0 rxbuf

* ck loads: gates of the other 25 coarse entries, the divider and the two detector clocks
xentries ck vdd 0 gateload wn=21.84 wp=64.26 l=0.18 $ input a of 25 entry NAND2 (pfets doubled) and the dummy's buffer
xclocks ck vdd 0 gateload wn=23.5 wp=16.4 l=0.15 $ clk gates of div8 and of both bbpd
cin ck 0 15f $ est. wire along the entry gates
cw_ck ck 0 30f $ est. wire

* coarse line at code 0: its entry gate and last stage
xe25 ck vdd e25 vdd_coarse 0 nand2 k=1 kp=2
xs25a vdd e25 s25n vdd_coarse 0 nand2 k=1
xs25b s25n vdd cout vdd_coarse 0 nand2 k=3
cw_cout cout 0 10f $ est. wire
xmi1 cout vdd mib vdd_copy 0 nand2 k=1 $ input buffer of the monitor copy
xmi2 mib vdd mc0 vdd_copy 0 nand2 k=2

* fine cell under test, into finebuf with the driver and replica inputs as its load
.include codes.spice
xfine cout vdd swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vdd_line 0 fine
xfinebuf fout line vdd_line vdd 0 finebuf
xdqs_in line vdd 0 gateload wn=10 wp=22 l=0.15
xclk_in line vdd 0 gateload wn=0.9 wp=1.55 l=0.15
xrep_in line vdd 0 gateload wn=0.9 wp=1.55 l=0.15
cw_line line 0 15f $ est. wire

.option method=trap
.save v(ref_in) v(ck) v(cout) v(fout) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4)
+ v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
.tran {tstep} {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata fine.txt v(ref_in) v(ck) v(cout) v(fout) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4)
+ v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
.endc
.end
