* Notalo gain stage
.subckt notalo_gain OUT1 G2 OUT2 MID TAP TRIM0 TRIM1 TRIM2 VDD VSS

* Each transistor is one drawn finger with m and mult at the finger count, since the kit's corner shift
* of VTH scales with the instance's w. Junctions are a finger's share of the drawn strips, 0.33 um long
* between gates and 0.31 um at an array's ends, drain on the inner strips. M3 is two arrays of 140
* fingers, so its sources hold four end strips.

* INPUT DEVICE
* W from gm/ID = 8.8 at L = 0.15, tables tt (ID/W 7.1 uA/um at the 5.0 mA budget, 4.9 mA in the circuit).
* 700 um keeps VSG low enough for MID >= 0.75 V at ss_cold, 1.62 V; wider only adds Miller capacitance.
* Fingers of 2.5 um, contacted at both ends, keep the extracted gate resistance near 1 ohm.
XM3 OUT2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=280 mult=280
+ ad=0.4125 as=0.417679 pd=2.83 ps=2.86986

* COUPLING
* C_C2 5.1 pF, eight times the Miller-loaded gate (0.7 pF), so G2 gets 0.86 of OUT1
XCC1 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* MID TAP AND GATE FEED
* R_SH carries the bias block's 25 uA, so the tap sits about 0.25 V below MID and MID follows VDD one for one.
* A divider tap (k MID) moved MID by 1.33 V a volt and left M3 without headroom at ff, 1.98 V.
XRSH MID TAP VSS sky130_fd_pr__res_high_po_0p35 l=9.1
* R_FB 40 kohm, large against the few hundred ohm that G2 sees through C_C2, so the tap adds no noise
XRFB TAP G2 VSS sky130_fd_pr__res_high_po_0p35 l=39

* TANK
* C_T 0.13 pF centres code 4 on the band at tt on the RC extraction, beside the drawn OUT2 net. It is
* small so that the bank is a larger share of the tank. L2 is 2.2 nH, not 3.3 nH, so that M3's
* output resistance loads the tank less and each code moves the peak further.
XCT OUT2 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* R_T2 9.5 kohm is light damping beside L2's loss (340 ohm) and M3's output (170 ohm at tt), and gives OUT2
* a DC path inside the block
XRT2 OUT2 MID VSS sky130_fd_pr__res_high_po_0p69 l=19

* TRIM BANK
* Unit cap 9.4 um square (about 180 fF) over a 72 um switch (about 35 fF off) steps the LNA's peak by
* 35 to 62 MHz a code at tt on the RC extraction. The 8.6 um unit stepped code 6 to 7 by under 30 MHz at
* ff_cold, half the picker's designed step. Each unit switch is 11 ohm at tt and 15 ohm at ss_hot.
* The 100 kohm pull-ups hold off drains at VDD, so the junctions stay reverse-biased under swing.
XCB0 OUT2 B0 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XMB0 B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XRB0 VDD B0 VSS sky130_fd_pr__res_high_po_0p35 l=100

* bit 1, two units
XCB1A OUT2 B1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XCB1B OUT2 B1 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XMB1A B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XMB1B B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XRB1 VDD B1 VSS sky130_fd_pr__res_high_po_0p35 l=100

* bit 2, four units
XCB2A OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XCB2B OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XCB2C OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XCB2D OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
XMB2A B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XMB2B B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XMB2C B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XMB2D B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=12 mult=12 ad=0.99 as=1.135 pd=6.33 ps=7.37833
XRB2 VDD B2 VSS sky130_fd_pr__res_high_po_0p35 l=100

.ends notalo_gain
