lenvern linereg bench: the quiet rails under the whole core at 800 MHz, at the corner's lock code
* The whole core (dll with its replica and mondet) is the load, so each rail carries exactly the
* blocks, wires and select levels that it carries in the loop. The core has one vdd pin, so the
* currents of the followers, bleeders and gate groups come from the devices' own operating points.
.include ../spice/rx.spice
.include ../spice/rxbuf.spice
.include ../spice/div8.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.include ../spice/bbpd.spice
.include ../spice/dqs_driver.spice
.include ../spice/clk_driver.spice
.include ../spice/linereg.spice
.include $ROOT/spice/replica.spice
.include $ROOT/spice/mondet.spice
.include $ROOT/spice/dll.spice

.param vdd=1.8
.param period=1.25n
* Schedule. Codes and mon_en switch 400 ps after a falling source edge, while ck is low.
* The copy starts from rest, as after a long idle gap, and takes about 14 periods at tt to
* settle within 0.5 mV, so the window of the levels begins 16 periods after mon_en rises.
* vdd_coarse carries a few stages' current at a low coarse code and settles with a time
* constant near 10 ns at ss, so the coarse step has 30 periods.
.param tsw={1.5*period+0.4n}
.param ton={tsw+4*period}
.param toff={ton+22*period}
.param tfine={toff+4*period}
.param tcoarse={tfine+10*period}
.param tend={tcoarse+30*period}
.csparam tend={tend}
.csparam vsup={vdd}
* codes, written by bench/linereg.py at run time from the lock codes of the corner
.param kc0=0 kc1=0 fa0=0 fb0=1 fa1=0 fb1=1
* Rail levels held in the operating point: the lines' loaded levels from the first run, and the
* copy's own rest level until the static point.
.param icline={vdd-0.3} iccoarse={vdd-0.3} iccopy={vdd-0.1}
* level of finebuf's latch node q at the start, in units of vdd
.param qhigh=0
* stand-in loads of the ripple run
.param lline=6 lcoarse=25 lcopy=6

* supply; 20 mV pp at 10 MHz in the ripple run only
vsup vdd 0 dc {vdd} sin({vdd} 0 10meg 0)
vdqs vdd_dqs 0 {vdd}

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* loads, as in the loop bench
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xclogic clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ logic clock tree, 50 fF
xcearly early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ flop input
xcmon mon_early 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ flop input

* coarse code kc0, then kc1 from tcoarse
vsel0 sel0 0 pwl(0 {kc0==0?vdd:0} {tcoarse-75p} {kc0==0?vdd:0} {tcoarse+75p} {kc1==0?vdd:0})
vsel1 sel1 0 pwl(0 {kc0==1?vdd:0} {tcoarse-75p} {kc0==1?vdd:0} {tcoarse+75p} {kc1==1?vdd:0})
vsel2 sel2 0 pwl(0 {kc0==2?vdd:0} {tcoarse-75p} {kc0==2?vdd:0} {tcoarse+75p} {kc1==2?vdd:0})
vsel3 sel3 0 pwl(0 {kc0==3?vdd:0} {tcoarse-75p} {kc0==3?vdd:0} {tcoarse+75p} {kc1==3?vdd:0})
vsel4 sel4 0 pwl(0 {kc0==4?vdd:0} {tcoarse-75p} {kc0==4?vdd:0} {tcoarse+75p} {kc1==4?vdd:0})
vsel5 sel5 0 pwl(0 {kc0==5?vdd:0} {tcoarse-75p} {kc0==5?vdd:0} {tcoarse+75p} {kc1==5?vdd:0})
vsel6 sel6 0 pwl(0 {kc0==6?vdd:0} {tcoarse-75p} {kc0==6?vdd:0} {tcoarse+75p} {kc1==6?vdd:0})
vsel7 sel7 0 pwl(0 {kc0==7?vdd:0} {tcoarse-75p} {kc0==7?vdd:0} {tcoarse+75p} {kc1==7?vdd:0})
vsel8 sel8 0 pwl(0 {kc0==8?vdd:0} {tcoarse-75p} {kc0==8?vdd:0} {tcoarse+75p} {kc1==8?vdd:0})
vsel9 sel9 0 pwl(0 {kc0==9?vdd:0} {tcoarse-75p} {kc0==9?vdd:0} {tcoarse+75p} {kc1==9?vdd:0})
vsel10 sel10 0 pwl(0 {kc0==10?vdd:0} {tcoarse-75p} {kc0==10?vdd:0} {tcoarse+75p} {kc1==10?vdd:0})
vsel11 sel11 0 pwl(0 {kc0==11?vdd:0} {tcoarse-75p} {kc0==11?vdd:0} {tcoarse+75p} {kc1==11?vdd:0})
vsel12 sel12 0 pwl(0 {kc0==12?vdd:0} {tcoarse-75p} {kc0==12?vdd:0} {tcoarse+75p} {kc1==12?vdd:0})
vsel13 sel13 0 pwl(0 {kc0==13?vdd:0} {tcoarse-75p} {kc0==13?vdd:0} {tcoarse+75p} {kc1==13?vdd:0})
vsel14 sel14 0 pwl(0 {kc0==14?vdd:0} {tcoarse-75p} {kc0==14?vdd:0} {tcoarse+75p} {kc1==14?vdd:0})
vsel15 sel15 0 pwl(0 {kc0==15?vdd:0} {tcoarse-75p} {kc0==15?vdd:0} {tcoarse+75p} {kc1==15?vdd:0})
vsel16 sel16 0 pwl(0 {kc0==16?vdd:0} {tcoarse-75p} {kc0==16?vdd:0} {tcoarse+75p} {kc1==16?vdd:0})
vsel17 sel17 0 pwl(0 {kc0==17?vdd:0} {tcoarse-75p} {kc0==17?vdd:0} {tcoarse+75p} {kc1==17?vdd:0})
vsel18 sel18 0 pwl(0 {kc0==18?vdd:0} {tcoarse-75p} {kc0==18?vdd:0} {tcoarse+75p} {kc1==18?vdd:0})
vsel19 sel19 0 pwl(0 {kc0==19?vdd:0} {tcoarse-75p} {kc0==19?vdd:0} {tcoarse+75p} {kc1==19?vdd:0})
vsel20 sel20 0 pwl(0 {kc0==20?vdd:0} {tcoarse-75p} {kc0==20?vdd:0} {tcoarse+75p} {kc1==20?vdd:0})
vsel21 sel21 0 pwl(0 {kc0==21?vdd:0} {tcoarse-75p} {kc0==21?vdd:0} {tcoarse+75p} {kc1==21?vdd:0})
vsel22 sel22 0 pwl(0 {kc0==22?vdd:0} {tcoarse-75p} {kc0==22?vdd:0} {tcoarse+75p} {kc1==22?vdd:0})
vsel23 sel23 0 pwl(0 {kc0==23?vdd:0} {tcoarse-75p} {kc0==23?vdd:0} {tcoarse+75p} {kc1==23?vdd:0})
vsel24 sel24 0 pwl(0 {kc0==24?vdd:0} {tcoarse-75p} {kc0==24?vdd:0} {tcoarse+75p} {kc1==24?vdd:0})
vsel25 sel25 0 pwl(0 {kc0==25?vdd:0} {tcoarse-75p} {kc0==25?vdd:0} {tcoarse+75p} {kc1==25?vdd:0})

* loop's fine code (crossings fa0 into B, fb0 into A), then fa1, fb1 from tfine
vswa0 swa0 0 pwl(0 {fa0==0?vdd:0} {tfine-75p} {fa0==0?vdd:0} {tfine+75p} {fa1==0?vdd:0})
vswa1 swa1 0 pwl(0 {fa0==1?vdd:0} {tfine-75p} {fa0==1?vdd:0} {tfine+75p} {fa1==1?vdd:0})
vswa2 swa2 0 pwl(0 {fa0==2?vdd:0} {tfine-75p} {fa0==2?vdd:0} {tfine+75p} {fa1==2?vdd:0})
vswa3 swa3 0 pwl(0 {fa0==3?vdd:0} {tfine-75p} {fa0==3?vdd:0} {tfine+75p} {fa1==3?vdd:0})
vswa4 swa4 0 pwl(0 {fa0==4?vdd:0} {tfine-75p} {fa0==4?vdd:0} {tfine+75p} {fa1==4?vdd:0})
vswb1 swb1 0 pwl(0 {fb0==1?vdd:0} {tfine-75p} {fb0==1?vdd:0} {tfine+75p} {fb1==1?vdd:0})
vswb2 swb2 0 pwl(0 {fb0==2?vdd:0} {tfine-75p} {fb0==2?vdd:0} {tfine+75p} {fb1==2?vdd:0})
vswb3 swb3 0 pwl(0 {fb0==3?vdd:0} {tfine-75p} {fb0==3?vdd:0} {tfine+75p} {fb1==3?vdd:0})
vswb4 swb4 0 pwl(0 {fb0==4?vdd:0} {tfine-75p} {fb0==4?vdd:0} {tfine+75p} {fb1==4?vdd:0})
vswb5 swb5 0 pwl(0 {fb0==5?vdd:0} {tfine-75p} {fb0==5?vdd:0} {tfine+75p} {fb1==5?vdd:0})
vswb6 swb6 0 pwl(0 {fb0==6?vdd:0} {tfine-75p} {fb0==6?vdd:0} {tfine+75p} {fb1==6?vdd:0})

* the copy holds the loop's first fine code and runs from ton to toff
vmswa0 mswa0 0 {fa0==0?vdd:0}
vmswa1 mswa1 0 {fa0==1?vdd:0}
vmswa2 mswa2 0 {fa0==2?vdd:0}
vmswa3 mswa3 0 {fa0==3?vdd:0}
vmswa4 mswa4 0 {fa0==4?vdd:0}
vmswb1 mswb1 0 {fb0==1?vdd:0}
vmswb2 mswb2 0 {fb0==2?vdd:0}
vmswb3 mswb3 0 {fb0==3?vdd:0}
vmswb4 mswb4 0 {fb0==4?vdd:0}
vmswb5 mswb5 0 {fb0==5?vdd:0}
vmswb6 mswb6 0 {fb0==6?vdd:0}
vmon mon_en 0 pwl(0 0 {ton-75p} 0 {ton+75p} {vdd} {toff-75p} {vdd} {toff+75p} 0)

xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* Ripple stand-in: a second linereg whose rails carry kit resistors that draw each rail's
* measured average current. At 10 MHz the lines are a switched-capacitor load, I = C f V, which
* is a resistor V/I, so the follower sees the same gm and the same output conductance; the
* 800 MHz current pulses are the clocked run's part. The ripple run holds the core unclocked
* and costs a few seconds where the clocked core would cost several minutes.
xregr vdd rcoarse rline rcopy 0 linereg
xrlc rcoarse 0 0 sky130_fd_pr__res_xhigh_po w=10 l={lcoarse}
xrll rline 0 0 sky130_fd_pr__res_xhigh_po w=10 l={lline}
xrlp rcopy 0 0 sky130_fd_pr__res_xhigh_po w=10 l={lcopy}

* The lines' rails start at their loaded level. From the rest level, the follower's gate-source
* charge would pull the filtered gate down by several millivolts and the rail would creep back
* over microseconds.
.ic v(xdll.vdd_line)={icline} v(xdll.vdd_coarse)={iccoarse} v(xdll.vdd_copy)={iccopy}
* The followers' gates start at their DC level, vdd. With the rails held below their rest levels
* and the lines stopped, the static point's gmin and source stepping can fail from a cold start,
* and the operating point then falls back to one that drops the held levels.
.nodeset v(xdll.xreg.gl)={vdd} v(xdll.xreg.gc)={vdd} v(xregr.gl)={vdd} v(xregr.gc)={vdd}
* finebuf's shifter is a latch, and at ff the operating points' gmin and source stepping fail
* without a start level for it. Its nodes start at the level the line's input sets: ref_in low
* at every run's start gives fout high, q low and qb high, in the loop's finebuf and in the
* copy's, whose en low acts as ref_in low; the static point, ref_in high with the copy on, sets
* qhigh to 1.
.nodeset v(xdll.xfinebuf.q)={qhigh*vdd} v(xdll.xfinebuf.qb)={(1-qhigh)*vdd}
+ v(xdll.xmon.xbuf.q)={qhigh*vdd} v(xdll.xmon.xbuf.qb)={(1-qhigh)*vdd}

* No device bypass: the rail's level is the figure.
.option method=trap


.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* the corner's codes, and whether it runs the ripple
shell python3 $ROOT/bench/linereg.py codes
load codes.raw
set v = $&kc0
alterparam kc0 = $v
set v = $&kc1
alterparam kc1 = $v
set v = $&fa0
alterparam fa0 = $v
set v = $&fb0
alterparam fb0 = $v
set v = $&fa1
alterparam fa1 = $v
set v = $&fb1
alterparam fb1 = $v
set ripple_run = $&ripple
reset

* the rails at rest; the clocked runs keep the copy's rest level in their operating points
op
wrdata start.txt v(vdd) v(xdll.vdd_line) v(xdll.vdd_coarse) v(xdll.vdd_copy)
let c = v(xdll.vdd_copy)
set v = $&c
alterparam iccopy = $v
reset

* first run, for the lines' loaded level; it starts as the main run does
save v(xdll.vdd_line) v(xdll.vdd_coarse)
tran 20p 12n
wrdata first.txt v(xdll.vdd_line) v(xdll.vdd_coarse)
shell python3 $ROOT/bench/linereg.py first
load first.raw
set v = $&line
alterparam icline = $v
set v = $&coarse
alterparam iccoarse = $v
reset

* Main run: the copy on from rest and off again, a fine step, then a coarse step.
* Only the one-hot sums of the selects are written.
save v(vdd) v(ref_in) v(mon_en) v(xdll.line) v(xdll.xmon.line)
+ v(xdll.vdd_line) v(xdll.vdd_coarse) v(xdll.vdd_copy) v(xdll.xreg.gl) v(xdll.xreg.gc)
+ @m.xdll.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdll.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdll.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @r.xdll.xreg.xbl.rend1[i] @r.xdll.xreg.xbc.rend1[i] @r.xdll.xreg.xbk.rend1[i]
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25)
+ v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
+ v(mswa0) v(mswa1) v(mswa2) v(mswa3) v(mswa4) v(mswb1) v(mswb2) v(mswb3) v(mswb4) v(mswb5) v(mswb6)
tran 20p $&tend
let coarse_code = (1*v(sel1) + 2*v(sel2) + 3*v(sel3) + 4*v(sel4) + 5*v(sel5) + 6*v(sel6) + 7*v(sel7) + 8*v(sel8) + 9*v(sel9) + 10*v(sel10) + 11*v(sel11) + 12*v(sel12) + 13*v(sel13) + 14*v(sel14) + 15*v(sel15) + 16*v(sel16) + 17*v(sel17) + 18*v(sel18) + 19*v(sel19) + 20*v(sel20) + 21*v(sel21) + 22*v(sel22) + 23*v(sel23) + 24*v(sel24) + 25*v(sel25))/vsup
let coarse_hot = (v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel7) + v(sel8) + v(sel9) + v(sel10) + v(sel11) + v(sel12) + v(sel13) + v(sel14) + v(sel15) + v(sel16) + v(sel17) + v(sel18) + v(sel19) + v(sel20) + v(sel21) + v(sel22) + v(sel23) + v(sel24) + v(sel25))/vsup
let fine_a = (1*v(swa1) + 2*v(swa2) + 3*v(swa3) + 4*v(swa4))/vsup
let fine_a_hot = (v(swa0) + v(swa1) + v(swa2) + v(swa3) + v(swa4))/vsup
let fine_b = (1*v(swb1) + 2*v(swb2) + 3*v(swb3) + 4*v(swb4) + 5*v(swb5) + 6*v(swb6))/vsup
let fine_b_hot = (v(swb1) + v(swb2) + v(swb3) + v(swb4) + v(swb5) + v(swb6))/vsup
let copy_a = (1*v(mswa1) + 2*v(mswa2) + 3*v(mswa3) + 4*v(mswa4))/vsup
let copy_a_hot = (v(mswa0) + v(mswa1) + v(mswa2) + v(mswa3) + v(mswa4))/vsup
let copy_b = (1*v(mswb1) + 2*v(mswb2) + 3*v(mswb3) + 4*v(mswb4) + 5*v(mswb5) + 6*v(mswb6))/vsup
let copy_b_hot = (v(mswb1) + v(mswb2) + v(mswb3) + v(mswb4) + v(mswb5) + v(mswb6))/vsup
wrdata main.txt v(vdd) v(ref_in) v(mon_en) v(xdll.line) v(xdll.xmon.line)
+ v(xdll.vdd_line) v(xdll.vdd_coarse) v(xdll.vdd_copy) v(xdll.xreg.gl) v(xdll.xreg.gc)
+ @m.xdll.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdll.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @m.xdll.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdll.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
+ @r.xdll.xreg.xbl.rend1[i] @r.xdll.xreg.xbc.rend1[i] @r.xdll.xreg.xbk.rend1[i]
+ coarse_code coarse_hot fine_a fine_a_hot fine_b fine_b_hot copy_a copy_a_hot copy_b copy_b_hot
destroy all
shell python3 $ROOT/bench/linereg.py loaded
load loaded.raw
set v = $&line
alterparam icline = $v
set v = $&coarse
alterparam iccoarse = $v
set v = $&copy
alterparam iccopy = $v
set iline = $&iline
set icoarse = $&icoarse
set icopy = $&icopy
alterparam qhigh = 1
reset

* Static point: the clock stopped with the lines' outputs high, the copy on, and the rails held
* at their loaded levels; the first point of a short run is that operating point.
* With the clock stopped the divider's dynamic nodes float, and the static point's stepping can
* fail at ss; 1 Gohm from every node to ground, about 1.5 nA a node, gives them a level.
option rshunt=1e9
alter @vsrc[pulse] = [ $&vsup $&vsup 0 125p 125p 500p 1.25n ]
alter @vmon[pwl] = [ 0 $&vsup 1 $&vsup ]
save v(vdd) v(xdll.line) v(xdll.xmon.line) v(xdll.vdd_line) v(xdll.vdd_coarse) v(xdll.vdd_copy)
+ @m.xdll.xdqs.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdll.xclk.xm2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdll.xrep.xdrv.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdll.xmon.xrep.xdrv.xm2.msky130_fd_pr__pfet_01v8[id]
tran 1p 2p
wrdata static.txt v(vdd) v(xdll.line) v(xdll.xmon.line) v(xdll.vdd_line) v(xdll.vdd_coarse) v(xdll.vdd_copy)
+ @m.xdll.xdqs.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdll.xclk.xm2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdll.xrep.xdrv.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdll.xmon.xrep.xdrv.xm2.msky130_fd_pr__pfet_01v8[id]
destroy all
option rshunt=1e30

if $ripple_run = 1
  * Ripple: the stand-in's resistors are trimmed to the rails' measured load currents, then
  * 20 mV pp at 10 MHz from 5 ns with the core unclocked, measured over one period from 15 ns.
  set ll = 6
  set lc = 25
  set lp = 6
  alterparam qhigh = 0
  repeat 3
    alterparam lline = $ll
    alterparam lcoarse = $lc
    alterparam lcopy = $lp
    reset
    op
    let x = 0.06 + ($ll - 0.06)*abs(@r.xrll.rend1[i])/$iline
    set ll = $&x
    let x = 0.06 + ($lc - 0.06)*abs(@r.xrlc.rend1[i])/$icoarse
    set lc = $&x
    let x = 0.06 + ($lp - 0.06)*abs(@r.xrlp.rend1[i])/$icopy
    set lp = $&x
    destroy all
  end
  alterparam lline = $ll
  alterparam lcoarse = $lc
  alterparam lcopy = $lp
  reset
  alter @vsrc[pulse] = [ 0 0 0 125p 125p 500p 1.25n ]
  alter @vsup[sin] = [ $&vsup 0.01 10meg 5n ]
  save v(vdd) v(rline) v(rcoarse) v(rcopy) @r.xrll.rend1[i] @r.xrlc.rend1[i] @r.xrlp.rend1[i]
  tran 0.25n 116n
  wrdata ripple.txt v(vdd) v(rline) v(rcoarse) v(rcopy) @r.xrll.rend1[i] @r.xrlc.rend1[i] @r.xrlp.rend1[i]
end
.endc
.end
