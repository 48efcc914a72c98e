lenvern fine line bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.include ../spice/linereg.spice
.param vdd=1.8
.option method=trap

* reference, 800 MHz through 50 ohm, 100 ps edges (10 to 90%)
Vdd vdd 0 {vdd}
Vref src 0 pulse(0 {vdd} 0.2n 125p 125p 500p {period})
Rsrc src ref 50

* rxbuf stand-in
XM1 r1 ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rb r1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code windows
* All codes run in one transient: the loop's fine codes 3 to 15, on which the fine step, the
* span, monotonicity and DNL are judged, and code 8 at the neighbouring coarse code for the
* coarse step. Window 0 starts from the operating point and lasts ten periods, the others win
* periods, and the two that follow a coarse switch wcs periods. The selects switch with 150 ps
* edges 400 ps after a reference edge leaves the source, while rb is high. The edge that enters
* the fine cell just after a switch can be lost or garbled, and the lost wave moves vdd_line by
* about 9 mV. The delays then close in by a third to two fifths a period. The script times the
* last three edges that leave the fine cell before the next switch and extrapolates them to the
* settled delay. At ss a window of eight periods holds five such edges; at seven the first of
* the last three does not yet close in at the ratio of the rest. At tt, six periods kept every
* code within 0.07 ps of its eight-period figure except in the two windows after a coarse
* switch, which moved by 0.5 ps and so keep eight. bench/lines.py sets win and wcs by corner.
* The codes go by crossing into B, most B stages first, so that the B nodes of a code toggled
* under the code before. The idle crossings on those nodes have floating stack nodes that
* remember the toggling for tens of nanoseconds; in this order each delay stays within
* 0.25 ps of a run of the code from its operating point, against up to 0.4 ps in code order.
* window  0  1  2  3  4  5  6  7  8  9 10 11 12 13
* fine    4  9  7  5  3 14 12 10  8  8  6 15 13 11
* coarse  kc kc kc kc kc kc kc kc kc kn kc kc kc kc
* window k starts at sw(k), and the run ends at sw(14)
.param period=1.25n ramp=150p win=8 wcs=8
.csparam vsup={vdd}
.func sw(k) {0.6n+(10+win*(k-1)+(wcs-win)*((k>=10?1:0)+(k>=11?1:0)))*period}

* coarse codes: the corner's lock code kc, and kn (one above it, or one below at the top code)
* for the coarse step; written by bench/lines.py at run time from the lock codes
.param kc=1 kn=2
Vsel0 sel0 0 pwl(0 {kc==0?vdd:0} {sw(9)} {kc==0?vdd:0} {sw(9)+ramp} {kn==0?vdd:0}
+ {sw(10)} {kn==0?vdd:0} {sw(10)+ramp} {kc==0?vdd:0})
Vsel1 sel1 0 pwl(0 {kc==1?vdd:0} {sw(9)} {kc==1?vdd:0} {sw(9)+ramp} {kn==1?vdd:0}
+ {sw(10)} {kn==1?vdd:0} {sw(10)+ramp} {kc==1?vdd:0})
Vsel2 sel2 0 pwl(0 {kc==2?vdd:0} {sw(9)} {kc==2?vdd:0} {sw(9)+ramp} {kn==2?vdd:0}
+ {sw(10)} {kn==2?vdd:0} {sw(10)+ramp} {kc==2?vdd:0})
Vsel3 sel3 0 pwl(0 {kc==3?vdd:0} {sw(9)} {kc==3?vdd:0} {sw(9)+ramp} {kn==3?vdd:0}
+ {sw(10)} {kn==3?vdd:0} {sw(10)+ramp} {kc==3?vdd:0})
Vsel4 sel4 0 pwl(0 {kc==4?vdd:0} {sw(9)} {kc==4?vdd:0} {sw(9)+ramp} {kn==4?vdd:0}
+ {sw(10)} {kn==4?vdd:0} {sw(10)+ramp} {kc==4?vdd:0})
Vsel5 sel5 0 pwl(0 {kc==5?vdd:0} {sw(9)} {kc==5?vdd:0} {sw(9)+ramp} {kn==5?vdd:0}
+ {sw(10)} {kn==5?vdd:0} {sw(10)+ramp} {kc==5?vdd:0})
Vsel6 sel6 0 pwl(0 {kc==6?vdd:0} {sw(9)} {kc==6?vdd:0} {sw(9)+ramp} {kn==6?vdd:0}
+ {sw(10)} {kn==6?vdd:0} {sw(10)+ramp} {kc==6?vdd:0})
Vsel7 sel7 0 pwl(0 {kc==7?vdd:0} {sw(9)} {kc==7?vdd:0} {sw(9)+ramp} {kn==7?vdd:0}
+ {sw(10)} {kn==7?vdd:0} {sw(10)+ramp} {kc==7?vdd:0})
Vsel8 sel8 0 pwl(0 {kc==8?vdd:0} {sw(9)} {kc==8?vdd:0} {sw(9)+ramp} {kn==8?vdd:0}
+ {sw(10)} {kn==8?vdd:0} {sw(10)+ramp} {kc==8?vdd:0})
Vsel9 sel9 0 pwl(0 {kc==9?vdd:0} {sw(9)} {kc==9?vdd:0} {sw(9)+ramp} {kn==9?vdd:0}
+ {sw(10)} {kn==9?vdd:0} {sw(10)+ramp} {kc==9?vdd:0})
Vsel10 sel10 0 pwl(0 {kc==10?vdd:0} {sw(9)} {kc==10?vdd:0} {sw(9)+ramp} {kn==10?vdd:0}
+ {sw(10)} {kn==10?vdd:0} {sw(10)+ramp} {kc==10?vdd:0})
Vsel11 sel11 0 pwl(0 {kc==11?vdd:0} {sw(9)} {kc==11?vdd:0} {sw(9)+ramp} {kn==11?vdd:0}
+ {sw(10)} {kn==11?vdd:0} {sw(10)+ramp} {kc==11?vdd:0})
Vsel12 sel12 0 pwl(0 {kc==12?vdd:0} {sw(9)} {kc==12?vdd:0} {sw(9)+ramp} {kn==12?vdd:0}
+ {sw(10)} {kn==12?vdd:0} {sw(10)+ramp} {kc==12?vdd:0})
Vsel13 sel13 0 pwl(0 {kc==13?vdd:0} {sw(9)} {kc==13?vdd:0} {sw(9)+ramp} {kn==13?vdd:0}
+ {sw(10)} {kn==13?vdd:0} {sw(10)+ramp} {kc==13?vdd:0})
Vsel14 sel14 0 pwl(0 {kc==14?vdd:0} {sw(9)} {kc==14?vdd:0} {sw(9)+ramp} {kn==14?vdd:0}
+ {sw(10)} {kn==14?vdd:0} {sw(10)+ramp} {kc==14?vdd:0})
Vsel15 sel15 0 pwl(0 {kc==15?vdd:0} {sw(9)} {kc==15?vdd:0} {sw(9)+ramp} {kn==15?vdd:0}
+ {sw(10)} {kn==15?vdd:0} {sw(10)+ramp} {kc==15?vdd:0})
Vsel16 sel16 0 pwl(0 {kc==16?vdd:0} {sw(9)} {kc==16?vdd:0} {sw(9)+ramp} {kn==16?vdd:0}
+ {sw(10)} {kn==16?vdd:0} {sw(10)+ramp} {kc==16?vdd:0})
Vsel17 sel17 0 pwl(0 {kc==17?vdd:0} {sw(9)} {kc==17?vdd:0} {sw(9)+ramp} {kn==17?vdd:0}
+ {sw(10)} {kn==17?vdd:0} {sw(10)+ramp} {kc==17?vdd:0})
Vsel18 sel18 0 pwl(0 {kc==18?vdd:0} {sw(9)} {kc==18?vdd:0} {sw(9)+ramp} {kn==18?vdd:0}
+ {sw(10)} {kn==18?vdd:0} {sw(10)+ramp} {kc==18?vdd:0})
Vsel19 sel19 0 pwl(0 {kc==19?vdd:0} {sw(9)} {kc==19?vdd:0} {sw(9)+ramp} {kn==19?vdd:0}
+ {sw(10)} {kn==19?vdd:0} {sw(10)+ramp} {kc==19?vdd:0})
Vsel20 sel20 0 pwl(0 {kc==20?vdd:0} {sw(9)} {kc==20?vdd:0} {sw(9)+ramp} {kn==20?vdd:0}
+ {sw(10)} {kn==20?vdd:0} {sw(10)+ramp} {kc==20?vdd:0})
Vsel21 sel21 0 pwl(0 {kc==21?vdd:0} {sw(9)} {kc==21?vdd:0} {sw(9)+ramp} {kn==21?vdd:0}
+ {sw(10)} {kn==21?vdd:0} {sw(10)+ramp} {kc==21?vdd:0})
Vsel22 sel22 0 pwl(0 {kc==22?vdd:0} {sw(9)} {kc==22?vdd:0} {sw(9)+ramp} {kn==22?vdd:0}
+ {sw(10)} {kn==22?vdd:0} {sw(10)+ramp} {kc==22?vdd:0})
Vsel23 sel23 0 pwl(0 {kc==23?vdd:0} {sw(9)} {kc==23?vdd:0} {sw(9)+ramp} {kn==23?vdd:0}
+ {sw(10)} {kn==23?vdd:0} {sw(10)+ramp} {kc==23?vdd:0})
Vsel24 sel24 0 pwl(0 {kc==24?vdd:0} {sw(9)} {kc==24?vdd:0} {sw(9)+ramp} {kn==24?vdd:0}
+ {sw(10)} {kn==24?vdd:0} {sw(10)+ramp} {kc==24?vdd:0})
Vsel25 sel25 0 pwl(0 {kc==25?vdd:0} {sw(9)} {kc==25?vdd:0} {sw(9)+ramp} {kn==25?vdd:0}
+ {sw(10)} {kn==25?vdd:0} {sw(10)+ramp} {kc==25?vdd:0})

* fine code
Vswa0 swa0 0 pwl(0 {vdd}
+ {sw(1)} {vdd} {sw(1)+ramp} 0)
Vswa1 swa1 0 pwl(0 0
+ {sw(1)} 0 {sw(1)+ramp} {vdd}
+ {sw(5)} {vdd} {sw(5)+ramp} 0)
Vswa2 swa2 0 pwl(0 0
+ {sw(5)} 0 {sw(5)+ramp} {vdd}
+ {sw(11)} {vdd} {sw(11)+ramp} 0)
Vswa3 swa3 0 pwl(0 0
+ {sw(11)} 0 {sw(11)+ramp} {vdd})
Vswa4 swa4 0 0
Vswb1 swb1 0 0
Vswb2 swb2 0 pwl(0 0
+ {sw(4)} 0 {sw(4)+ramp} {vdd}
+ {sw(5)} {vdd} {sw(5)+ramp} 0
+ {sw(10)} 0 {sw(10)+ramp} {vdd}
+ {sw(11)} {vdd} {sw(11)+ramp} 0)
Vswb3 swb3 0 pwl(0 0
+ {sw(3)} 0 {sw(3)+ramp} {vdd}
+ {sw(4)} {vdd} {sw(4)+ramp} 0
+ {sw(8)} 0 {sw(8)+ramp} {vdd}
+ {sw(10)} {vdd} {sw(10)+ramp} 0
+ {sw(13)} 0 {sw(13)+ramp} {vdd})
Vswb4 swb4 0 pwl(0 {vdd}
+ {sw(1)} {vdd} {sw(1)+ramp} 0
+ {sw(2)} 0 {sw(2)+ramp} {vdd}
+ {sw(3)} {vdd} {sw(3)+ramp} 0
+ {sw(7)} 0 {sw(7)+ramp} {vdd}
+ {sw(8)} {vdd} {sw(8)+ramp} 0
+ {sw(12)} 0 {sw(12)+ramp} {vdd}
+ {sw(13)} {vdd} {sw(13)+ramp} 0)
Vswb5 swb5 0 pwl(0 0
+ {sw(1)} 0 {sw(1)+ramp} {vdd}
+ {sw(2)} {vdd} {sw(2)+ramp} 0
+ {sw(6)} 0 {sw(6)+ramp} {vdd}
+ {sw(7)} {vdd} {sw(7)+ramp} 0
+ {sw(11)} 0 {sw(11)+ramp} {vdd}
+ {sw(12)} {vdd} {sw(12)+ramp} 0)
Vswb6 swb6 0 pwl(0 0
+ {sw(5)} 0 {sw(5)+ramp} {vdd}
+ {sw(6)} {vdd} {sw(6)+ramp} 0)


* quiet rails, with their own supply for their current, started at the levels the first run finds
.param rl0={vdd-0.3} rc0={vdd-0.25} rk0={vdd-0.15}
.ic v(vdd_line)={rl0} v(vdd_coarse)={rc0} v(vdd_copy)={rk0}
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

* first stages of dqs_driver and of the two clk_drivers
XL1 d1 fb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 d1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL3 k1 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4 k1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL5 k2 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6 k2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 d1 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC2 k1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 k2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
* Runs at nice 10, as the model's table decks do, so that in CI the closed loops keep their cores.
shell python3 -c "import os; c = lambda p: open('/proc/%d/comm' % p).read().strip(); u = lambda p: int(open('/proc/%d/stat' % p).read().rsplit(')', 1)[1].split()[1]); p = os.getppid(); p = p if c(p) == 'ngspice' else u(p); os.setpriority(os.PRIO_PROCESS, p, 10) if c(p) == 'ngspice' else print('renice: no ngspice parent')"
set wr_vecnames
set wr_singlescale

* the corner's lock coarse code and its neighbour, the windows' periods and the run's end
shell python3 $ROOT/bench/lines.py codes
load codes.raw
set v = $&kc
alterparam kc = $v
set v = $&kn
alterparam kn = $v
set v = $&win
alterparam win = $v
set v = $&wcs
alterparam wcs = $v
set stop = $&tstop
reset

save v(rb) v(cin) v(fout) v(fb) v(xf.a2) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(vdd_coarse) v(vdd_line) v(vdd_copy) i(vreg)

* Rail levels. The followers settle in 5 to 20 ns, longer than a code window, and the lines
* draw nothing at the operating point, so a first run of window 0 at a longer step finds each
* rail's loaded level over its last period and the measured run starts from there. Starting
* the lines lifts vdd_line by about 15 mV for a few nanoseconds, which window 0 waits out;
* vdd_coarse goes on moving by a few millivolts, which the fine steps, timed from the fine
* cell's input, do not see. Device bypass, which shortens the first run, moved settled delays
* by up to 4 ps here and is off in the measured run.
option bypass=1
tran 20p 10.6n
meas tran rl avg v(vdd_line) from=9.35n to=10.6n
meas tran rc avg v(vdd_coarse) from=9.35n to=10.6n
meas tran rk avg v(vdd_copy) from=9.35n to=10.6n
echo "settle_line_v = $&rl"
echo "settle_coarse_v = $&rc"
echo "settle_copy_v = $&rk"
alterparam rl0 = $&rl
alterparam rc0 = $&rc
alterparam rk0 = $&rk
reset
destroy all
option bypass=0

* A 10 ps step moves the delays from ref by about 1.3 ps against a 5 ps step, nearly alike at
* every code, and the steps, ratios and coarse step by 0.2 ps or less, for 0.6 of the CPU time.
tran 10p $stop
* the coarse code as the one-hot selects' weighted sum, and their count, in units of vdd
let coarse_code = (1*v(sel1) + 2*v(sel2) + 3*v(sel3) + 4*v(sel4) + 5*v(sel5) + 6*v(sel6) + 7*v(sel7) + 8*v(sel8) + 9*v(sel9) + 10*v(sel10) + 11*v(sel11) + 12*v(sel12) + 13*v(sel13) + 14*v(sel14) + 15*v(sel15) + 16*v(sel16) + 17*v(sel17) + 18*v(sel18) + 19*v(sel19) + 20*v(sel20) + 21*v(sel21) + 22*v(sel22) + 23*v(sel23) + 24*v(sel24) + 25*v(sel25))/vsup
let coarse_hot = (v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel7) + v(sel8) + v(sel9) + v(sel10) + v(sel11) + v(sel12) + v(sel13) + v(sel14) + v(sel15) + v(sel16) + v(sel17) + v(sel18) + v(sel19) + v(sel20) + v(sel21) + v(sel22) + v(sel23) + v(sel24) + v(sel25))/vsup
wrdata fine.txt v(rb) v(cin) v(fout) v(fb) v(xf.a2) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) coarse_code coarse_hot v(vdd_coarse) v(vdd_line) v(vdd_copy)

* power drawn from vdd by linereg and its three rails at fine code 4, over the last two periods
* of window 0
let preg = -i(vreg)*v(vreg)
meas tran power_rails avg preg from=10.6n to=13.1n
let power_rails_uw = power_rails*1e6
echo "power_rails_uw = $&power_rails_uw"

* this run's CPU time
shell python3 $ROOT/bench/lines.py cpu
.endc
.end
