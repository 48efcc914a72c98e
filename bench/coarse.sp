lenvern coarse line bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.param vdd=1.8
.option method=trap

* reference, 800 MHz through 50 ohm, 100 ps edges (10 to 90%)
Vdd vdd 0 {vdd}
Vref src 0 pulse(0 {vdd} 0.2n 125p 125p 500p 1.25n)
Rsrc src ref 50

* rxbuf stand-in
XM1 r1 ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rb r1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* coarse code, set below
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 0
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0
Vsel16 sel16 0 0
Vsel17 sel17 0 0
Vsel18 sel18 0 0
Vsel19 sel19 0 0
Vsel20 sel20 0 0
Vsel21 sel21 0 0
Vsel22 sel22 0 0
Vsel23 sel23 0 0
Vsel24 sel24 0 0
Vsel25 sel25 0 0

* fine code 3 (swa1, swb2)
Vswa0 swa0 0 0
Vswa1 swa1 0 {vdd}
Vswa2 swa2 0 0
Vswa3 swa3 0 0
Vswa4 swa4 0 0
Vswb1 swb1 0 0
Vswb2 swb2 0 {vdd}
Vswb3 swb3 0 0
Vswb4 swb4 0 0
Vswb5 swb5 0 0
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
set wr_vecnames
set wr_singlescale
let high = @vdd[dc]
save v(rb) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) i(vcoarse) v(vddc)

* Codes are set with alter, since reset would reload the netlist. The third edge is
* taken, so a run lasts three periods plus the line delay, 150 ps a stage at ss.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  alter vsel$code dc = $&high
  let tstop = 5.6e-9 + $code*150e-12
  tran 10p $&tstop
  set file = coarse_sel{$code}.txt
  wrdata $file v(rb) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
  alter vsel$code dc = 0
  destroy all
end

* fine span, code 15 (swa3, swb5) against code 3 at coarse code 0
alter vsel0 dc = $&high
alter vswa1 dc = 0
alter vswb2 dc = 0
alter vswa3 dc = $&high
alter vswb5 dc = $&high
tran 10p 5.6n
wrdata coarse_span.txt v(rb) v(fb) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18) v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6)
destroy all

* top codes, at 800 MHz and above
alter vsel0 dc = 0
alter vsel25 dc = $&high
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

* supply power of the coarse line at 800 MHz, code 13, over four periods once it is full
alter vsel25 dc = 0
alter vsel13 dc = $&high
alter @vref[pulse] = [ 0 $&high 0.2n 125p 125p 500p 1.25n ]
tran 10p 10.2n
let pcoarse = -i(vcoarse)*v(vddc)
meas tran power_coarse avg pcoarse from=5.2n to=10.2n
let power_coarse_uw = power_coarse*1e6
echo "power_coarse_uw = $&power_coarse_uw"
.endc
.end
