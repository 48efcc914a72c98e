lenvern coarse line bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.include ../spice/linereg.spice
.include ../spice/clk_driver.spice
.include ../spice/rx.spice
.include ../spice/rxbuf.spice
.include $ROOT/spice/replica.spice
.param vdd=1.8
.option method=trap
* Device bypass: 29% less time at full supply, every code's delay within 0.1 ps there. On the
* rails it moved a settled fine-cell delay by up to 4 ps, 0.2%, which the range figures bear.
.option bypass=1
.param n800=100 t2=1u

* reference through 50 ohm, 100 ps edges (10 to 90%): n800 periods at 800 MHz, then from t2
* trains of 10 periods at 1000 MHz, 10 at 1250 MHz and 12 at 1600 MHz, each a period after the
* last edge of the one before
Vdd vdd 0 {vdd}
Vref src s1 pulse(0 {vdd} 0.2n 125p 125p 500p 1.25n {n800})
Vref2 s1 s2 pulse(0 {vdd} {t2} 125p 125p 375p 1n 10)
Vref3 s2 s3 pulse(0 {vdd} {t2+10n} 125p 125p 275p 0.8n 10)
Vref4 s3 0 pulse(0 {vdd} {t2+18n} 125p 125p 187.5p 0.625n 12)
Rsrc src ref 50

* rxbuf stand-in
XM1 r1 ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rb r1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* codes
* Each run holds one coarse code from its operating point, at fine code 3 and then, from tsw,
* fine code 15. alterparam sets them between runs (fine code 3 crosses into B at 1 and into A
* at 2, code 15 at 3 and 5).
.param code=25 tsw=1u
Vsel0 sel0 0 {code == 0 ? vdd : 0}
Vsel1 sel1 0 {code == 1 ? vdd : 0}
Vsel2 sel2 0 {code == 2 ? vdd : 0}
Vsel3 sel3 0 {code == 3 ? vdd : 0}
Vsel4 sel4 0 {code == 4 ? vdd : 0}
Vsel5 sel5 0 {code == 5 ? vdd : 0}
Vsel6 sel6 0 {code == 6 ? vdd : 0}
Vsel7 sel7 0 {code == 7 ? vdd : 0}
Vsel8 sel8 0 {code == 8 ? vdd : 0}
Vsel9 sel9 0 {code == 9 ? vdd : 0}
Vsel10 sel10 0 {code == 10 ? vdd : 0}
Vsel11 sel11 0 {code == 11 ? vdd : 0}
Vsel12 sel12 0 {code == 12 ? vdd : 0}
Vsel13 sel13 0 {code == 13 ? vdd : 0}
Vsel14 sel14 0 {code == 14 ? vdd : 0}
Vsel15 sel15 0 {code == 15 ? vdd : 0}
Vsel16 sel16 0 {code == 16 ? vdd : 0}
Vsel17 sel17 0 {code == 17 ? vdd : 0}
Vsel18 sel18 0 {code == 18 ? vdd : 0}
Vsel19 sel19 0 {code == 19 ? vdd : 0}
Vsel20 sel20 0 {code == 20 ? vdd : 0}
Vsel21 sel21 0 {code == 21 ? vdd : 0}
Vsel22 sel22 0 {code == 22 ? vdd : 0}
Vsel23 sel23 0 {code == 23 ? vdd : 0}
Vsel24 sel24 0 {code == 24 ? vdd : 0}
Vsel25 sel25 0 {code == 25 ? vdd : 0}

Vswa0 swa0 0 0
Vswa1 swa1 0 pwl(0 {vdd} {tsw} {vdd} {tsw+150p} 0)
Vswa2 swa2 0 0
Vswa3 swa3 0 pwl(0 0 {tsw} 0 {tsw+150p} {vdd})
Vswa4 swa4 0 0
Vswb1 swb1 0 0
Vswb2 swb2 0 pwl(0 {vdd} {tsw} {vdd} {tsw+150p} 0)
Vswb3 swb3 0 0
Vswb4 swb4 0 0
Vswb5 swb5 0 pwl(0 0 {tsw} 0 {tsw+150p} {vdd})
Vswb6 swb6 0 0

* quiet rails, with their own supply for their current, started near their loaded levels
.param rl0={vdd-0.27} rc0={vdd-0.3} rk0={vdd-0.15}
.ic v(vdd_line)={rl0} v(vdd_coarse)={rc0} v(vdd_copy)={rk0}
* With the replica on fb, gmin stepping failed at ff and settled on a mid-rail solution (fb at
* 0.79 V) that sent false edges out of the line, so the input buffer's and fb's states are given.
.ic v(r1)={vdd} v(rb)=0 v(fb)=0
Vreg vreg 0 {vdd}
Xreg vreg vdd_coarse vdd_line vdd_copy 0 linereg

* lines on their rails
Xc rb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 cin vdd_coarse 0 coarse
Xf cin vdd swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vdd_line 0 fine
Xb fout fb vdd_line vdd 0 finebuf

* input buffer of the monitor copy on its rail, the second load on the coarse line; mon_en low
Xm1 cin vdd mib vdd_copy 0 nand2 k=1
Xm2 mib 0 mc0 vdd_copy 0 nand2 k=4.5
Cwc cin 0 10f $ est. wire, as cw_cout in the core

* first stages of dqs_driver and of the output clk_driver
XL1 d1 fb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 d1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 k1 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4 k1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 d1 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2 k1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* the replica path to the detector, the loop's fixed part after the line: fbd is the feedback
* at the detector, and rb stands in for the detector's clock
Xrep fb fbd vdd 0 replica
Xdet fbd vdd 0 gateload wn=1.68 wp=3.36 l=0.15 $ detector's data input, which the replica's rxbuf copy is sized to drive

.control
set num_threads=1
* Runs at nice 10, as the model's table decks do, so that in CI the closed loops keep their cores.
shell python3 -c "import os; c = lambda p: open('/proc/%d/comm' % p).read().strip(); u = lambda p: int(open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split()[1]); p = os.getppid(); p = p if c(p) == 'ngspice' else u(p); os.setpriority(os.PRIO_PROCESS, p, 10) if c(p) == 'ngspice' else print('renice: no ngspice parent')"
set wr_vecnames
set wr_singlescale
save v(vdd_coarse) v(vdd_line) v(vdd_copy) v(rb) v(fb) v(fbd) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) i(vreg)

* vdd_coarse carries 0.05 to 0.5 mA as the code goes from 0 to 25, its level moves by about
* 0.1 V with the code, and its follower settles in 6 to 20 ns. The lines draw nothing at the
* operating point, and a line 6 ns long fills for five periods, so each run starts its rails at
* a guess and runs for several of their time constants; its last edges are measured, and the
* script checks that they had stopped moving. The rails still wander by a few millivolts over
* tens of nanoseconds, a few picoseconds on the top code's 6 ns.

* top code: fine code 3, then 15 from 29.35 ns (mid-rail, rb high) at 800 MHz, and the trains
* above 800 MHz from 36.45 ns; each train's last whole output cycle gives its high and low time
alterparam code = 25
alterparam tsw = 29.275n
alterparam n800 = 29
alterparam t2 = 36.45n
reset
tran 10p 72n
wrdata coarse_top.txt v(vdd_coarse) v(vdd_line) v(vdd_copy) v(rb) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
let preg = -i(vreg)*v(vreg)
meas tran ptop avg preg from=26.3n to=28.8n
let power_rails_top_uw = ptop*1e6
echo "power_rails_top_uw = $&power_rails_top_uw"
destroy all

* code 0: fine code 3, the search's start, then 15 from 26.85 ns for the fine span, at 800 MHz only
alterparam code = 0
alterparam tsw = 26.775n
alterparam n800 = 100
alterparam t2 = 1u
let guess = @vdd[dc] - 0.2
alterparam rc0 = $&guess
reset
tran 10p 46n
wrdata coarse_bottom.txt v(vdd_coarse) v(vdd_line) v(vdd_copy) v(rb) v(fb) v(fbd) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
let preg = -i(vreg)*v(vreg)
meas tran pbot avg preg from=23.8n to=26.3n
let power_rails_bottom_uw = pbot*1e6
echo "power_rails_bottom_uw = $&power_rails_bottom_uw"

* this run's CPU time
shell python3 $ROOT/bench/lines.py cpu
.endc
.end
