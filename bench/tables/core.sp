lenvern delay tables: receiver, coarse line taps, output and monitor paths, divider
* Run by bench/model.py, which writes run.spice (.param period tstep tstop tswitch).
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include run.spice

* supplies
vcore vdd 0 {vdd}
vdqs vdd_dqs 0 {vdd}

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

* Coarse line at code 0, then at the top code from tswitch. The top code passes every stage, so
* its taps give codes 1 to 24; code 0 enters at the last stage and is run on its own first.
vsel0 sel0 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+150p} 0)
vsel25 sel25 0 pwl(0 0 {tswitch} 0 {tswitch+150p} {vdd})
xcoarse ck sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel25 cout vdd 0 coarse
cw_cout cout 0 10f $ est. wire

* Fine cells reduced to their input buffers and last stage: the tables of the fine cell come
* from its own deck, and here its output stage gives finebuf its real input edge. The last
* stage is A6 at the cell's width with its two drain loads; a k = 2 stand-in gave finebuf a
* slower edge and put the model's pad edge 3 to 6 ps late.
xi1 cout vdd ib vdd 0 nand2 k=1
xi2 ib vdd c0 vdd 0 nand2 k=4.5
xa1 c0 vdd an vdd 0 nand2 k=4.5
xa2 an vdd fout vdd 0 nand2 k=4.5
xjan an 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xjout fout 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xmi1 cout vdd mib vdd 0 nand2 k=1
xmi2 mib vdd mc0 vdd 0 nand2 k=4.5
xma1 mc0 vdd man vdd 0 nand2 k=4.5
xma2 man vdd mfout vdd 0 nand2 k=4.5
xjman man 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load
xjmout mfout 0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain load

* output path and loop detector, as in the dll
xfinebuf fout line vdd 0 finebuf
xdqs line dqs_pad vdd_dqs 0 dqs_driver
xclk line clk_wr vdd 0 clk_driver
xrep line fb vdd 0 replica
xpd ck fb clk_capture early vdd 0 bbpd
cw_line line 0 15f $ est. wire
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* monitor path after the copy's fine cell, as in mondet
xmbuf mfout mline vdd 0 finebuf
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
