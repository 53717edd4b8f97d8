* Notalo LNA for the schematic's own runs: the core behind its wire loads, and the four lumped inductors

* SPLIT CORE
* notalo_core with the supply loops that M3, the bank and stage 1 close through, the ground of the bias
* and the follower, and the range shunts' pins on OUT1 and OUT2 on nodes of their own, which notalo_wires
* joins through the resistance of the drawn wires. Joined again, it is notalo_core.
.subckt notalo_split_core RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID
+ VDD_GAIN VDD_CVM VSS_GAIN VSS_CMID VSS_BIAS VSS_FOLLOWER MID_INPUT MID_GAIN MID_CMID MID_CVM OUT1_RANGE OUT2_RANGE

* BLOCKS
xinput RFIN LGA GATE SRC OUT1 MID_INPUT CASG VSS notalo_input
xbias IREF VB GATE CASG MID TAP VDD VSS_BIAS notalo_bias
xgain OUT1 G2 OUT2 MID_GAIN TAP TRIM0 TRIM1 TRIM2 VDD_GAIN VSS_GAIN notalo_gain
xrange OUT1_RANGE OUT2_RANGE GMODE VDD notalo_range
xfollower OUT2 FG RFOUT VB VDD VSS_FOLLOWER notalo_follower

* MID BYPASS
* C_MID closes stage 1's loop and C_VM stage 2's on chip, 12 x 1.8 pF each
xcmid0 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid1 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid2 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid3 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid4 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid5 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid6 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid7 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid8 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid9 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid10 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcmid11 MID_CMID VSS_CMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm0 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm1 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm2 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm3 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm4 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm5 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm6 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm7 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm8 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm9 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm10 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvm11 VDD_CVM MID_CVM sky130_fd_pr__cap_mim_m3_1 w=30 l=30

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
.ends notalo_split_core

.subckt notalo_wired RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS
xcore RFIN_CORE RFOUT_CORE IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA_CORE GATE_CORE SRC_CORE OUT1_CORE G2
+ OUT2_CORE FG MID VDD_GAIN VDD_CVM VSS_GAIN VSS_CMID VSS_BIAS VSS_FOLLOWER MID_INPUT MID_GAIN MID_CMID MID_CVM
+ OUT1_RANGE OUT2_RANGE notalo_split_core

* WIRE LOADS
* ngspice flattens this cell before it joins nets by name, so xcore.xinput.X1 and the like are the
* core's own inner nets. A misspelt one would float silently, which the tests guard against.
xwires RFIN RFIN_CORE LGA LGA_CORE GATE GATE_CORE SRC SRC_CORE OUT1 OUT1_CORE OUT2 OUT2_CORE RFOUT RFOUT_CORE
+ OUT1_RANGE OUT2_RANGE G2 FG xcore.xinput.X1 xcore.xfollower.FS xcore.xrange.N1 xcore.xrange.N2 xcore.xrange.N3 xcore.xrange.N4
+ xcore.xgain.B0 xcore.xgain.B1 xcore.xgain.B2 VDD VDD_GAIN VDD_CVM VSS_GAIN VSS_CMID VSS_BIAS VSS_FOLLOWER
+ MID MID_INPUT MID_GAIN MID_CMID MID_CVM VSS notalo_wires

* INDUCTORS
xlg LGA GATE inductor_q10 l=7.0n
xls SRC VSS inductor_q10 l=0.45n
xl1 OUT1 MID inductor_q10 l=2.5n
xl2 OUT2 MID inductor_q10 l=2.2n
.ends notalo_wired
