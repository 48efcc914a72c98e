lenvern fine line bench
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

* coarse code 1
Vsel0 sel0 0 0
Vsel1 sel1 0 {vdd}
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

* fine code, set below
Vswa0 swa0 0 0
Vswa1 swa1 0 0
Vswa2 swa2 0 0
Vswa3 swa3 0 0
Vswa4 swa4 0 0
Vswb1 swb1 0 0
Vswb2 swb2 0 0
Vswb3 swb3 0 0
Vswb4 swb4 0 0
Vswb5 swb5 0 0
Vswb6 swb6 0 0

* lines, each on its own supply
Vcoarse vddc 0 {vdd}
Vfine vddf 0 {vdd}
Vfinebuf vddb 0 {vdd}
Xc rb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 cin vddc 0 coarse
Xf cin vdd swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vddf 0 fine
Xb fout fb vddb 0 finebuf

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
save v(rb) v(fb) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel1) v(sel2) v(xf.a1) v(fout) i(vfine) i(vfinebuf) v(vddf) v(vddb)

* Codes are set with alter, since reset would reload the netlist and draw a new mismatch
* sample. Steps of 5 ps hold the delay error under 1 ps; the third edge is taken, after
* the line has settled from its operating point.
foreach c 0 1 2 3 4
  foreach b 0 1 2 3 4
    let code = 2*$b + 5*$c - 4
    let p = $b + $c
    if (code >= 0) & (code <= 18) & (p <= 6)
      alter vswa$c dc = $&high
      alter vswb$&p dc = $&high
      tran 5p 5.6n
      set file = fine_c{$c}_b{$b}.txt
      wrdata $file v(rb) v(fb) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel1) v(sel2) v(xf.a1) v(fout)
      alter vswa$c dc = 0
      alter vswb$&p dc = 0
      destroy all
    end
  end
end

* one coarse step at fine code 8
alter vsel1 dc = 0
alter vsel2 dc = $&high
alter vswa2 dc = $&high
alter vswb3 dc = $&high
tran 5p 5.6n
wrdata fine_coarse2.txt v(rb) v(fb) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel1) v(sel2) v(xf.a1) v(fout)
destroy all

* supply power at fine code 9, over four periods once the line is full
alter vsel2 dc = 0
alter vsel1 dc = $&high
alter vswa2 dc = 0
alter vswb3 dc = 0
alter vswa1 dc = $&high
alter vswb5 dc = $&high
tran 5p 10.2n
let pfine = -i(vfine)*v(vddf)
let pfinebuf = -i(vfinebuf)*v(vddb)
meas tran power_fine avg pfine from=5.2n to=10.2n
meas tran power_finebuf avg pfinebuf from=5.2n to=10.2n
let power_fine_uw = power_fine*1e6
let power_finebuf_uw = power_finebuf*1e6
echo "power_fine_uw = $&power_fine_uw"
echo "power_finebuf_uw = $&power_finebuf_uw"
.endc
.end
