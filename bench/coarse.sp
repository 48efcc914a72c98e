lenvern coarse line bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.param vdd=1.8
.option method=trap
* Device bypass: 29% less time, every code's delay within 0.1 ps.
.option bypass=1

* reference, 800 MHz through 50 ohm, 100 ps edges (10 to 90%)
Vdd vdd 0 {vdd}
Vref src 0 pulse(0 {vdd} 0.2n 125p 125p 500p 1.25n)
Rsrc src ref 50

* rxbuf stand-in
XM1 r1 ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rb r1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code windows
* The sweep runs in one transient at fine code 3: the top code from the operating point for
* three periods, then each code down to 1 for two periods and code 13 for five, for the power.
* The coarse code changes 400 ps after a falling reference edge leaves the source, while rb is
* low, so that no edge is at the entry gates and the waves in the line run on undisturbed.
* Each window's second edge is measured, since the falling edge before the first one entered
* at the previous code's stage. Code 0 then holds for 3.5 periods, until the edge measured
* there has left the fine cell, and the fine code steps to 15 for the fine span, switched and
* measured as in the fine bench.

* coarse code
Vsel0 sel0 0 pwl(0 0 67.475n 0 67.625n {vdd})
Vsel1 sel1 0 pwl(0 0 64.975n 0 65.125n {vdd} 67.475n {vdd} 67.625n 0)
Vsel2 sel2 0 pwl(0 0 62.475n 0 62.625n {vdd} 64.975n {vdd} 65.125n 0)
Vsel3 sel3 0 pwl(0 0 59.975n 0 60.125n {vdd} 62.475n {vdd} 62.625n 0)
Vsel4 sel4 0 pwl(0 0 57.475n 0 57.625n {vdd} 59.975n {vdd} 60.125n 0)
Vsel5 sel5 0 pwl(0 0 54.975n 0 55.125n {vdd} 57.475n {vdd} 57.625n 0)
Vsel6 sel6 0 pwl(0 0 52.475n 0 52.625n {vdd} 54.975n {vdd} 55.125n 0)
Vsel7 sel7 0 pwl(0 0 49.975n 0 50.125n {vdd} 52.475n {vdd} 52.625n 0)
Vsel8 sel8 0 pwl(0 0 47.475n 0 47.625n {vdd} 49.975n {vdd} 50.125n 0)
Vsel9 sel9 0 pwl(0 0 44.975n 0 45.125n {vdd} 47.475n {vdd} 47.625n 0)
Vsel10 sel10 0 pwl(0 0 42.475n 0 42.625n {vdd} 44.975n {vdd} 45.125n 0)
Vsel11 sel11 0 pwl(0 0 39.975n 0 40.125n {vdd} 42.475n {vdd} 42.625n 0)
Vsel12 sel12 0 pwl(0 0 37.475n 0 37.625n {vdd} 39.975n {vdd} 40.125n 0)
Vsel13 sel13 0 pwl(0 0 31.225n 0 31.375n {vdd} 37.475n {vdd} 37.625n 0)
Vsel14 sel14 0 pwl(0 0 28.725n 0 28.875n {vdd} 31.225n {vdd} 31.375n 0)
Vsel15 sel15 0 pwl(0 0 26.225n 0 26.375n {vdd} 28.725n {vdd} 28.875n 0)
Vsel16 sel16 0 pwl(0 0 23.725n 0 23.875n {vdd} 26.225n {vdd} 26.375n 0)
Vsel17 sel17 0 pwl(0 0 21.225n 0 21.375n {vdd} 23.725n {vdd} 23.875n 0)
Vsel18 sel18 0 pwl(0 0 18.725n 0 18.875n {vdd} 21.225n {vdd} 21.375n 0)
Vsel19 sel19 0 pwl(0 0 16.225n 0 16.375n {vdd} 18.725n {vdd} 18.875n 0)
Vsel20 sel20 0 pwl(0 0 13.725n 0 13.875n {vdd} 16.225n {vdd} 16.375n 0)
Vsel21 sel21 0 pwl(0 0 11.225n 0 11.375n {vdd} 13.725n {vdd} 13.875n 0)
Vsel22 sel22 0 pwl(0 0 8.725n 0 8.875n {vdd} 11.225n {vdd} 11.375n 0)
Vsel23 sel23 0 pwl(0 0 6.225n 0 6.375n {vdd} 8.725n {vdd} 8.875n 0)
Vsel24 sel24 0 pwl(0 0 3.725n 0 3.875n {vdd} 6.225n {vdd} 6.375n 0)
Vsel25 sel25 0 pwl(0 {vdd} 3.725n {vdd} 3.875n 0)

* fine code 3, and 15 at the end for the fine span
Vswa0 swa0 0 0
Vswa1 swa1 0 pwl(0 {vdd} 71.85n {vdd} 72n 0)
Vswa2 swa2 0 0
Vswa3 swa3 0 pwl(0 0 71.85n 0 72n {vdd})
Vswa4 swa4 0 0
Vswb1 swb1 0 0
Vswb2 swb2 0 pwl(0 {vdd} 71.85n {vdd} 72n 0)
Vswb3 swb3 0 0
Vswb4 swb4 0 0
Vswb5 swb5 0 pwl(0 0 71.85n 0 72n {vdd})
Vswb6 swb6 0 0

* lines, the coarse line on its own supply
Vcoarse vddc 0 {vdd}
Xc rb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 cin vddc 0 coarse
Xf cin vdd swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vdd 0 fine
Xb fout fb vdd 0 finebuf

* input buffer of the monitor copy, the second load on the coarse line
Xm1 cin vdd mib vdd 0 nand2 k=1
Xm2 mib vdd mc0 vdd 0 nand2 k=2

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
set wr_vecnames
set wr_singlescale
let high = @vdd[dc]
save v(rb) v(cin) v(fout) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) i(vcoarse) v(vddc)

tran 10p 75.6n
wrdata coarse.txt v(rb) v(cin) v(fout) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)

* supply power of the coarse line at code 13, over the last two of its five periods; the first
* two after the switch read up to 7% high
let pcoarse = -i(vcoarse)*v(vddc)
meas tran power_coarse avg pcoarse from=33.95n to=36.45n
let power_coarse_uw = power_coarse*1e6
echo "power_coarse_uw = $&power_coarse_uw"
destroy all

* top code, fine code 15, at 800 MHz and above, each from its operating point
* alter @vsel$i[pwl] in a loop is ignored without a message; the name goes through a variable.
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  set pwl = @vsel{$i}[pwl]
  alter $pwl = [ 0 0 1 0 ]
end
alter @vsel25[pwl] = [ 0 $&high 1 $&high ]
alter @vswa1[pwl] = [ 0 0 1 0 ]
alter @vswb2[pwl] = [ 0 0 1 0 ]
alter @vswa3[pwl] = [ 0 $&high 1 $&high ]
alter @vswb5[pwl] = [ 0 $&high 1 $&high ]
foreach mhz 800 1000 1250 1600
  let period = 1e-6/$mhz
  let width = period/2 - 125p
  alter @vref[pulse] = [ 0 $&high 0.2n 125p 125p $&width $&period ]
  let tstop = 10n + 4*period
  tran 10p $&tstop
  set file = coarse_mhz{$mhz}.txt
  wrdata $file v(rb) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
  destroy all
end
.endc
.end
