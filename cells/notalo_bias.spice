.subckt notalo_bias IREF VB GATE CASG MID TAP VDD VSS

* REFERENCE GAIN
* Each multi-finger device is one drawn finger with m and mult at the finger count, as in the gain stage.
* IREF sinks into MA, and MP2 returns four times it into MB. The long-channel 1:1 nfet and 1:4 pfet
* ratios add little spread, so MB's four fingers set it (3 % sigma in supply current over 10 seeds at tt).
xrref IREF RA VSS sky130_fd_pr__res_high_po_0p35 l=0.51  $ 1.4 kohm keeps the pin off MA's gate
xma RA RA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=4 mult=4 ad=0.435 as=0.6525 pd=3.29 ps=4.935  $ W/L 12 for Vov about 0.25 V at 100 uA
xma2 PB RA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 m=4 mult=4 ad=0.435 as=0.6525 pd=3.29 ps=4.935  $ equal to MA
xmsh TAP RA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one of MA's fingers, about 25 uA for the MID tap
xmp1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=8 mult=8 ad=0.87 as=1.0875 pd=6.29 ps=7.8625  $ W/L 96 for VSG under 1.2 V at ss, -40 C
xmp2 VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=32 mult=32 ad=0.87 as=0.924375 pd=6.29063 ps=6.68438  $ four MP1, 400 uA into MB

* MIRROR
* Eight 1.25 um fingers of M1 at 400 uA, ID/W 40 uA/um (tables tt, L 0.15, gm/ID 8.4), as two halves so
* that one sits at the end of M1's row and one at the end of MT's
xmb1 VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=4 mult=4 ad=0.20625 as=0.296875 pd=1.58 ps=2.35
xmb2 VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=4 mult=4 ad=0.20625 as=0.296875 pd=1.58 ps=2.35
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
