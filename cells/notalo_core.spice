* Notalo core: every transistor, resistor and capacitor, inductors outside
.subckt notalo_core RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID

* BLOCKS
xinput RFIN LGA GATE SRC OUT1 MID CASG VSS notalo_input
xbias IREF VB GATE CASG MID TAP VDD VSS notalo_bias
xgain OUT1 G2 OUT2 MID TAP TRIM0 TRIM1 TRIM2 VDD VSS notalo_gain
xrange OUT1 OUT2 GMODE VDD notalo_range
xfollower OUT2 FG RFOUT VB VDD VSS notalo_follower

* MID BYPASS
* C_MID closes stage 1's loop and C_VM stage 2's on chip, 12 x 1.8 pF each
xcmid0 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid9 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid10 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid11 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm0 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm1 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm2 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm3 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm4 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm5 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm6 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm7 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm8 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm9 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm10 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm11 VDD MID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* SUPPLY DECOUPLING
* 13 MOS segments of 1.6 pF, each behind 150 ohm, so the 1 nH bond wire sees about 12 ohm and 20 pF
xrdd0 VDD DD0 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd0 VSS DD0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd1 VDD DD1 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd1 VSS DD1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd2 VDD DD2 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd2 VSS DD2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd3 VDD DD3 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd3 VSS DD3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd4 VDD DD4 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd4 VSS DD4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd5 VDD DD5 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd5 VSS DD5 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd6 VDD DD6 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd6 VSS DD6 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd7 VDD DD7 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd7 VSS DD7 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd8 VDD DD8 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd8 VSS DD8 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd9 VDD DD9 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd9 VSS DD9 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd10 VDD DD10 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd10 VSS DD10 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd11 VDD DD11 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd11 VSS DD11 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdd12 VDD DD12 VSS sky130_fd_pr__res_high_po_5p73 l=1.4
xmdd12 VSS DD12 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends notalo_core
