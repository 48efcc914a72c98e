* Quiet rails for the lines: RC-filtered copies of vdd and native nfet source followers
* vdd_coarse feeds the coarse line; vdd_line the loop's fine cell and its finebuf; vdd_copy the
* monitor's fine copy and its finebuf. The fine rails carry the same blocks and have the same
* followers, so they sit at one level for one fine code at any coarse code, corner or rate.
* The coarse line's dummy keeps vdd_coarse's current the same at every code up to 16, so its
* follower is sized to vdd_line's current density and the two rails sit at one level.
*
* The copy's follower has a gate filter of its own. When mon_en rises its channel charge, about
* 0.2 pC, comes from its gate node; on the line's gate node that kick would reach the loop's rail.
* Its capacitor is large so that the kick leaves less than 1 mV on vdd_copy.
*
* Filter capacitors are thin-oxide nfets in inversion (8.3 fF/um2, four times the MIM density);
* their spread follows the fet corner rather than the cap corner.

.subckt linereg vdd vdd_coarse vdd_line vdd_copy vss

* gate filters, poles near 200 kHz
XRL vdd gl vss sky130_fd_pr__res_xhigh_po w=1.41 l=5.6 $ 8 kohm with 100 pF
XCL1 vss gl vss vss sky130_fd_pr__nfet_01v8 w=600 l=20 ad=0 as=0 pd=0 ps=0 $ 100 pF, coarse and line followers
XRC vdd gc vss sky130_fd_pr__res_xhigh_po w=2.85 l=4.5 $ 3.2 kohm with 250 pF
XCC1 vss gc vss vss sky130_fd_pr__nfet_01v8 w=750 l=20 ad=0 as=0 pd=0 ps=0 $ 250 pF in two, holds the copy's kick under 1 mV
XCC2 vss gc vss vss sky130_fd_pr__nfet_01v8 w=750 l=20 ad=0 as=0 pd=0 ps=0

* followers, 0.9 um: the longest modelled length, in saturation at every corner
XFL1 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58 $ twelve of 100 um: 1 mA/mm
XFL2 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL3 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL4 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL5 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL6 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL7 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL8 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL9 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL10 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL11 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFL12 vdd gl vdd_line vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58

XFC1 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58 $ as the line's follower
XFC2 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC3 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC4 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC5 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC6 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC7 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC8 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC9 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC10 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC11 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58
XFC12 vdd gc vdd_copy vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29 as=29 pd=200.58 ps=200.58

XFK1 vdd gl vdd_coarse vss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.9 ad=24.65 as=24.65 pd=170.58 ps=170.58 $ five of 85 um: the line's density at 17 stages, centred over the corners; the model bins end at 100 um
XFK2 vdd gl vdd_coarse vss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.9 ad=24.65 as=24.65 pd=170.58 ps=170.58
XFK3 vdd gl vdd_coarse vss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.9 ad=24.65 as=24.65 pd=170.58 ps=170.58
XFK4 vdd gl vdd_coarse vss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.9 ad=24.65 as=24.65 pd=170.58 ps=170.58
XFK5 vdd gl vdd_coarse vss sky130_fd_pr__nfet_03v3_nvt w=85 l=0.9 ad=24.65 as=24.65 pd=170.58 ps=170.58

* bleeders: hold each follower in conduction with its lines stopped
XBL vdd_line vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5 $ 8 uA
XBC vdd_copy vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5 $ as vdd_line's, for equal levels
XBK vdd_coarse vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=31.5 $ as vdd_line's

* output capacitors, short channel for a low series resistance
* Small on purpose: a code change garbles one wave, and the rail recovers with C/gm. With
* 48 pF vdd_line took 5 to 9 ns; the ripple they leave within a period repeats every period.
XDL1 vss vdd_line vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 ad=0 as=0 pd=0 ps=0 $ 16 pF
XDC1 vss vdd_copy vss vss sky130_fd_pr__nfet_01v8 w=1000 l=2 ad=0 as=0 pd=0 ps=0 $ as vdd_line
XDK1 vss vdd_coarse vss vss sky130_fd_pr__nfet_01v8 w=350 l=2 ad=0 as=0 pd=0 ps=0 $ 5.6 pF
.ends linereg
