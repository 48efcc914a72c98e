lenvern fine line bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.param vdd=1.8
.temp 25
.option method=trap

.param csel=1 pa=0 pb=2

* reference, 800 MHz through 50 ohm, 100 ps edges (10 to 90%)
Vdd vdd 0 {vdd}
Vref src 0 pulse(0 {vdd} 0.2n 125p 125p 500p 1.25n)
Rsrc src ref 50

* rxbuf stand-in
XM1 r1 ref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 r1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 rb r1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 rb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* coarse code

Vsel0 sel0 0 {csel==0?vdd:0}
Vsel1 sel1 0 {csel==1?vdd:0}
Vsel2 sel2 0 {csel==2?vdd:0}
Vsel3 sel3 0 {csel==3?vdd:0}
Vsel4 sel4 0 {csel==4?vdd:0}
Vsel5 sel5 0 {csel==5?vdd:0}
Vsel6 sel6 0 {csel==6?vdd:0}
Vsel7 sel7 0 {csel==7?vdd:0}
Vsel8 sel8 0 {csel==8?vdd:0}
Vsel9 sel9 0 {csel==9?vdd:0}
Vsel10 sel10 0 {csel==10?vdd:0}
Vsel11 sel11 0 {csel==11?vdd:0}
Vsel12 sel12 0 {csel==12?vdd:0}
Vsel13 sel13 0 {csel==13?vdd:0}
Vsel14 sel14 0 {csel==14?vdd:0}
Vsel15 sel15 0 {csel==15?vdd:0}
Vsel16 sel16 0 {csel==16?vdd:0}
Vsel17 sel17 0 {csel==17?vdd:0}
Vsel18 sel18 0 {csel==18?vdd:0}
Vsel19 sel19 0 {csel==19?vdd:0}
Vsel20 sel20 0 {csel==20?vdd:0}
Vsel21 sel21 0 {csel==21?vdd:0}
Vsel22 sel22 0 {csel==22?vdd:0}
Vsel23 sel23 0 {csel==23?vdd:0}
Vsel24 sel24 0 {csel==24?vdd:0}
Vsel25 sel25 0 {csel==25?vdd:0}

* fine code, one-hot crossing positions
Vswa0 swa0 0 {pa==0?vdd:0}
Vswa1 swa1 0 {pa==1?vdd:0}
Vswa2 swa2 0 {pa==2?vdd:0}
Vswa3 swa3 0 {pa==3?vdd:0}
Vswa4 swa4 0 {pa==4?vdd:0}
Vswb1 swb1 0 {pb==1?vdd:0}
Vswb2 swb2 0 {pb==2?vdd:0}
Vswb3 swb3 0 {pb==3?vdd:0}
Vswb4 swb4 0 {pb==4?vdd:0}
Vswb5 swb5 0 {pb==5?vdd:0}
Vswb6 swb6 0 {pb==6?vdd:0}

* lines, each block on its own supply
Vcoarse vddc 0 {vdd}
Vfine vddf 0 {vdd}
Vfinebuf vddb 0 {vdd}
Vcopy vddm 0 {vdd}
Xc rb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 cin vddc 0 coarse
Xf cin swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vddf 0 fine
Xb fout fb vddb 0 finebuf

* input buffer of the monitor copy, the second load on the coarse line
Xm1 cin vdd mib vddm 0 nand2 k=1
Xm2 mib vdd mc0 vddm 0 nand2 k=4

* dqs_driver and two clk_driver first stages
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
let runs = 0

* every fine code at coarse code 1
foreach c 0 1 2 3 4
  foreach b 0 1 2 3 4
    let code = 2*$b + 5*$c - 4
    let p = $b + $c
    if (code >= 0) & (code <= 18) & (p <= 6)
      alterparam pa = $c
      alterparam pb = $&p
      reset
      tran 25p 5.5n
      set file = fine_c{$c}_b{$b}.txt
      wrdata $file v(rb) v(fb) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel1) v(sel2) v(xf.a1) v(fout)
      let runs = runs + 1
    end
  end
end

* one coarse step at fine code 8
alterparam csel = 2
alterparam pa = 2
alterparam pb = 3
reset
tran 25p 5.5n
wrdata fine_coarse2.txt v(rb) v(fb) v(swa0) v(swa1) v(swa2) v(swa3) v(swa4) v(swb1) v(swb2) v(swb3) v(swb4) v(swb5) v(swb6) v(sel1) v(sel2) v(xf.a1) v(fout)

* supply power at fine code 9 (b 4, c 1), averaged over four periods
alterparam csel = 1
alterparam pa = 1
alterparam pb = 5
reset
tran 25p 10.2n
let pfine = -i(vfine)*v(vddf)
let pfinebuf = -i(vfinebuf)*v(vddb)
meas tran power_fine avg pfine from=5.2n to=10.2n
meas tran power_finebuf avg pfinebuf from=5.2n to=10.2n
let power_fine = power_fine*1e6
let power_finebuf = power_finebuf*1e6
echo "power_fine_uw = $&power_fine"
echo "power_finebuf_uw = $&power_finebuf"
echo "runs = $&runs"
.endc
.end
