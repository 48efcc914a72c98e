* lenvern analog core: receiver, lines, drivers, replica, detectors and divider
* The leaf cells come from the deck, which includes them first. The DQS driver has its own
* supply pin, vdd_dqs, so that its power can be told apart from the core's. The lines run from
* linereg's quiet rails, every other block from vdd; finebuf takes the line from its rail to vdd.
.subckt dll ref_in dqs_pad clk_wr clk_logic early mon_early
+ coarse_sel0 coarse_sel1 coarse_sel2 coarse_sel3 coarse_sel4 coarse_sel5 coarse_sel6 coarse_sel7
+ coarse_sel8 coarse_sel9 coarse_sel10 coarse_sel11 coarse_sel12 coarse_sel13 coarse_sel14 coarse_sel15
+ coarse_sel16 coarse_sel17 coarse_sel18 coarse_sel19 coarse_sel20 coarse_sel21 coarse_sel22 coarse_sel23
+ coarse_sel24 coarse_sel25
+ fine_swa0 fine_swa1 fine_swa2 fine_swa3 fine_swa4 fine_swb1 fine_swb2 fine_swb3 fine_swb4 fine_swb5 fine_swb6
+ mon_swa0 mon_swa1 mon_swa2 mon_swa3 mon_swa4 mon_swb1 mon_swb2 mon_swb3 mon_swb4 mon_swb5 mon_swb6 mon_en
+ vdd vdd_dqs vss

* input
xrx ref_in rxo vdd vss rx
xrxbuf rxo ck vdd vss rxbuf
xdiv ck clk_logic clk_capture vdd vss div8

* quiet rails
xreg vdd vdd_coarse vdd_line vdd_copy vss linereg

* lines
xcoarse ck
+ coarse_sel0 coarse_sel1 coarse_sel2 coarse_sel3 coarse_sel4 coarse_sel5 coarse_sel6 coarse_sel7
+ coarse_sel8 coarse_sel9 coarse_sel10 coarse_sel11 coarse_sel12 coarse_sel13 coarse_sel14 coarse_sel15
+ coarse_sel16 coarse_sel17 coarse_sel18 coarse_sel19 coarse_sel20 coarse_sel21 coarse_sel22 coarse_sel23
+ coarse_sel24 coarse_sel25
+ cout vdd_coarse vss coarse
xfine cout vdd fine_swa0 fine_swa1 fine_swa2 fine_swa3 fine_swa4
+ fine_swb1 fine_swb2 fine_swb3 fine_swb4 fine_swb5 fine_swb6 fout vdd_line vss fine
xfinebuf fout line vdd_line vdd vss finebuf

* outputs
xdqs line dqs_pad vdd_dqs vss dqs_driver
xclk line clk_wr vdd vss clk_driver

* detection
xrep line fb vdd vss replica
xpd ck fb clk_capture early vdd vss bbpd
xmon cout mon_en mon_swa0 mon_swa1 mon_swa2 mon_swa3 mon_swa4
+ mon_swb1 mon_swb2 mon_swb3 mon_swb4 mon_swb5 mon_swb6 ck clk_capture mon_early vdd vdd_copy vss mondet

* estimated wire loads
cw_ck ck vss 30f
cw_cout cout vss 10f
cw_line line vss 15f
cw_cap clk_capture vss 10f
.ends dll
