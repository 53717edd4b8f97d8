.subckt notalo_bias IREF VB GATE CASG MID VDD VSS

* MIRROR
* R_REF keeps the pin off VB, 100 uA x 1.4 kohm
xrref IREF VB VSS sky130_fd_pr__res_high_po_0p35 l=0.5
* One 2.5 um finger of M1 at 100 uA, ID/W 40 uA/um (tables tt, L 0.15, gm/ID 8.4),
* junctions of a single strip each side, 2.5 x 0.29 um
xmb VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
+ ad=0.725 as=0.725 pd=5.58 ps=5.58
* C_VB 4 x 1.50 pF, 11 ohm at 2.44 GHz, so VB is an AC ground for MT and R_ISO
xcvb1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcvb2 VB VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcvb3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcvb4 VB VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* GATE FEED
* R_ISO 40 kohm, 0.01 of F - 1 against the 120 ohm the gate node sees
xriso VB GATE VSS sky130_fd_pr__res_high_po_0p35 l=39.3

* CASCODE GATE
* CASG = MID + 0.5 (VDD - MID) from four matched 10 kohm units, 20 uA at tt. The tap is
* set for M1 headroom at ss_cold, because MID stays above 1.2 V whenever VDD is 1.98 V.
xrtop1 VDD CTA VSS sky130_fd_pr__res_high_po_0p35 l=9.13
xrtop2 CTA CASG VSS sky130_fd_pr__res_high_po_0p35 l=9.13
xrbot1 CASG CBA VSS sky130_fd_pr__res_high_po_0p35 l=9.13
xrbot2 CBA MID VSS sky130_fd_pr__res_high_po_0p35 l=9.13
* C_CG 4 x 1.50 pF, 11 ohm at 2.44 GHz under M2's gate
xccg1 CASG VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xccg2 CASG VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xccg3 CASG VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xccg4 CASG VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

.ends notalo_bias
