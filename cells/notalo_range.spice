* Notalo gain-range switch
.subckt notalo_range OUT1 OUT2 GMODE VDD

* Resistor bodies return to VDD because the resistors are placed on the switch's n-well.
* Each switch is one drawn finger with m and mult at the finger count, since the kit's corner shift of
* VTH scales with the instance's w. Junctions are a finger's share of the drawn strips, 0.33 um long
* between gates and 0.31 um at an array's ends, drain on the inner strips.

* COUPLING
* C_R 5.1 pF, 13 ohm at 2.44 GHz, small against the 45 ohm shunt
XCR1 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR2 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR3 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR4 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 100 kohm across C_R holds the off switch's drain at OUT2's level, 0.3 V or more below its n-well
XRBL OUT2 N1 VDD sky130_fd_pr__res_high_po_0p35 l=100

* SHUNT RESISTOR
* R_R 79 ohm, two 157 ohm segments in parallel, about 95 ohm with the switch. With the OUT1 shunt it
* sets the step near 11.5 dB at tt. Most of the step is taken here, because a high low-gain S21 loads
* M3's drain and the follower with swing.
XRR1 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1.5
XRR2 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1.5

* SWITCH
* W for 16 ohm on at tt, 1.8 V (3.25 kohm um at VSG = VDD, L 0.15), 21 ohm at ss_cold; 62 fF when off
XMR N2 GMODE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=40 mult=40
+ ad=0.825 as=0.86125 pd=5.33 ps=5.5945

* STAGE 1 SHUNT
* C_R1 5.1 pF into R_S1 (three 129 ohm segments, about 43 ohm) and MR1 (about 21 ohm on at tt), about
* 65 ohm across R1 in low gain.
* It lowers M3's gate swing, so the gain that R1 buys for NF costs no IIP3.
XCS1 OUT1 N3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS2 OUT1 N3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS3 OUT1 N3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCS4 OUT1 N3 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRBL1 OUT1 N3 VDD sky130_fd_pr__res_high_po_0p35 l=100
XRS1 N3 N4 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRS2 N3 N4 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRS3 N3 N4 VDD sky130_fd_pr__res_high_po_5p73 l=1
XMR1 N4 GMODE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=30 mult=30
+ ad=0.825 as=0.873333 pd=5.33 ps=5.68267

.ends notalo_range
