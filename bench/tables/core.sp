lenvern delay tables: receiver, coarse line taps, output and monitor paths, divider
* Run by bench/model.py, which writes run.spice (.param period tstep tstop and the rails' start
* levels vcoarse0 vline0 vcopy0) and codes.spice (the coarse selects).
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include run.spice

* supplies; the lines run from linereg's rails, as in the dll
vcore vdd 0 {vdd}
vdqs vdd_dqs 0 {vdd}
xreg vdd vdd_coarse vdd_line vdd_copy 0 linereg
* The rails start at their loaded levels at the lock code (run.spice, from the lock codes'
* file); from the idle operating point they take 20 periods or more to settle.
* The fine stand-ins carry less than the whole cell, and both rails rise to one level.
.ic v(vdd_coarse)={vcoarse0} v(vdd_line)={vline0} v(vdd_copy)={vline0}

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* receiver and divider, with the loads they have in the dll
xrx ref_in rxo vdd 0 rx
xrxbuf rxo ck vdd 0 rxbuf
xdiv ck clk_logic clk_capture vdd 0 div8
clogic clk_logic 0 50f $ logic clock tree
cw_ck ck 0 30f $ est. wire
cw_cap clk_capture 0 10f $ est. wire

* The divider starts in state 0000, so the first reference edge is logic edge 0.
.ic v(xdiv.q0)=0 v(xdiv.qb0)={vdd} v(xdiv.q1)=0 v(xdiv.qb1)={vdd} v(xdiv.q2)=0 v(xdiv.qb2)={vdd} v(xdiv.q3)=0 v(xdiv.qb3)={vdd}

* Coarse line at code 0, then at a middle code one above the lock code, then at the top code.
* The rail's level falls as more stages run, so the codes up to the middle one come from its
* taps and the codes above from the top code's. Code 0 enters at the last stage.
.include codes.spice
xcoarse ck sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 cout vdd_coarse 0 coarse
cw_cout cout 0 10f $ est. wire

* Fine cells reduced to their input buffers and last stage: the tables of the fine cell come
* from its own deck, and here its output stage gives finebuf its real input edge. The last
* stage is A6 at the cell's width with its two drain loads; a k = 2 stand-in gave finebuf a
* slower edge and put the model's pad edge 3 to 6 ps late.
xi1 cout vdd ib vdd_line 0 nand2 k=1
xi2 ib vdd c0 vdd_line 0 nand2 k=4.5
xa1 c0 vdd an vdd_line 0 nand2 k=4.5
xa2 an vdd fout vdd_line 0 nand2 k=4.5
xjan an 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xjout fout 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xmi1 cout vdd mib vdd_copy 0 nand2 k=1
xmi2 mib vdd mc0 vdd_copy 0 nand2 k=4.5
xma1 mc0 vdd man vdd_copy 0 nand2 k=4.5
xma2 man vdd mfout vdd_copy 0 nand2 k=4.5
xjman man 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xjmout mfout 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
* Kit resistors draw the part of the fine cell's current that the stand-ins do not, about
* 0.75 mA, so that vdd_line and vdd_copy sit near their levels in the dll.
xrl vdd_line 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=2.8 $ 2 kohm
xrlm vdd_copy 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=2.8 $ 2 kohm

* output path and loop detector, as in the dll
xfinebuf fout line vdd_line vdd 0 finebuf
xdqs line dqs_pad vdd_dqs 0 dqs_driver
xclk line clk_wr vdd 0 clk_driver
xrep line fb vdd 0 replica
xpd ck fb clk_capture early vdd 0 bbpd
cw_line line 0 15f $ est. wire
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* monitor path after the copy's fine cell, as in mondet
xmbuf mfout mline vdd_copy vdd 0 finebuf
xmrep mline mfb vdd 0 replica
xmpd ck mfb clk_capture mon_early vdd 0 bbpd
xmdqs_in mline vdd 0 gateload wn=10 wp=22 l=0.15
xmclk_in mline vdd 0 gateload wn=0.9 wp=1.55 l=0.15
cw_mline mline 0 15f $ est. wire

* logic flop inputs
cearly early 0 2f
cmon mon_early 0 2f

.option method=trap
.save v(ref_in) v(ck) v(xcoarse.s0) v(xcoarse.s1) v(xcoarse.s2) v(xcoarse.s3) v(xcoarse.s4) v(xcoarse.s5)
+ v(xcoarse.s6) v(xcoarse.s7) v(xcoarse.s8) v(xcoarse.s9) v(xcoarse.s10) v(xcoarse.s11) v(xcoarse.s12)
+ v(xcoarse.s13) v(xcoarse.s14) v(xcoarse.s15) v(xcoarse.s16) v(xcoarse.s17) v(xcoarse.s18) v(xcoarse.s19)
+ v(xcoarse.s20) v(xcoarse.s21) v(xcoarse.s22) v(xcoarse.s23) v(xcoarse.s24) v(cout) v(fout) v(line)
+ v(dqs_pad) v(clk_wr) v(fb) v(mfout) v(mline) v(mfb) v(clk_logic) v(clk_capture)
.tran {tstep} {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata core.txt v(ref_in) v(ck) v(xcoarse.s0) v(xcoarse.s1) v(xcoarse.s2) v(xcoarse.s3) v(xcoarse.s4)
+ v(xcoarse.s5) v(xcoarse.s6) v(xcoarse.s7) v(xcoarse.s8) v(xcoarse.s9) v(xcoarse.s10) v(xcoarse.s11)
+ v(xcoarse.s12) v(xcoarse.s13) v(xcoarse.s14) v(xcoarse.s15) v(xcoarse.s16) v(xcoarse.s17) v(xcoarse.s18)
+ v(xcoarse.s19) v(xcoarse.s20) v(xcoarse.s21) v(xcoarse.s22) v(xcoarse.s23) v(xcoarse.s24) v(cout) v(fout)
+ v(line) v(dqs_pad) v(clk_wr) v(fb) v(mfout) v(mline) v(mfb) v(clk_logic) v(clk_capture)
.endc
.end
