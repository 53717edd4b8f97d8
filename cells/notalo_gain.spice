* Notalo gain stage, PMOS common source with trimmed tank
.subckt notalo_gain OUT1 G2 OUT2 MID TRIM0 TRIM1 TRIM2 VDD VSS

* Junctions from finger geometry: finger width Wf = w/nf, diffusion 0.29 um beyond the gate,
* drain on the inner strips. ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29,
* pd = 2*int((nf+1)/2)*(Wf+0.29), ps = 2*int((nf+2)/2)*(Wf+0.29).

* INPUT DEVICE
* W from gm/ID = 9 at L = 0.15, tables tt (ID/W 7.1 uA/um at 5.0 mA), 5 um fingers as tabulated.
* Wider buys MID headroom at ss_cold but adds Miller capacitance at OUT1.
XM3 OUT2 G2 VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=0.15 nf=140
+ ad=101.5 as=102.95 pd=740.6 ps=751.18

* COUPLING
* C_C2 about 8x the Miller-loaded gate (0.6 pF), four 25 um squares
XCC1 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4 OUT1 G2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* MID TAP AND GATE FEED
* Four equal 27 kohm segments, one above the tap and three below, set k = 0.75 by ratio
XRD1 MID TAP VSS sky130_fd_pr__res_high_po_0p35 l=26
XRD2 TAP D2 VSS sky130_fd_pr__res_high_po_0p35 l=26
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po_0p35 l=26
XRD4 D3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=26
XRFB TAP G2 VSS sky130_fd_pr__res_high_po_0p35 l=39

* TANK
* C_T sets the untrimmed tank at 3.5 LSB with 3.3 nH
XCT OUT2 VSS sky130_fd_pr__cap_mim_m3_1 w=18.35 l=18.35
* R_T2 trims the high-gain tank to about 150 ohm with L2 and M3's output conductance
XRT2 OUT2 MID VSS sky130_fd_pr__res_high_po_0p69 l=19

* TRIM BANK
* Unit 5.1 um square (55 fF) with a 20 um switch (10.4 fF off) gives 46 fF a step at the tank.
* Switch 20 um a unit, 38 ohm, so every branch keeps Q near 30 on (MSB 9.6 ohm).
* Off drains are held at VDD through 100 kohm so the junctions stay reverse-biased under swing.
XCB0 OUT2 B0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMB0 B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRB0 VDD B0 VSS sky130_fd_pr__res_high_po_0p35 l=100

XCB1A OUT2 B1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCB1B OUT2 B1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMB1A B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMB1B B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRB1 VDD B1 VSS sky130_fd_pr__res_high_po_0p35 l=100

XCB2A OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCB2B OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCB2C OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCB2D OUT2 B2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMB2A B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMB2B B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMB2C B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMB2D B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XRB2 VDD B2 VSS sky130_fd_pr__res_high_po_0p35 l=100

.ends notalo_gain
