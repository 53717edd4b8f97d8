* Notalo gain-range switch across the stage 2 tank
.subckt notalo_range OUT2 GMODE VDD

* Resistor bodies return to VDD because they sit on the switch's n-well.
* Junctions: ad = int((nf+1)/2)*Wf*0.29, as = int((nf+2)/2)*Wf*0.29, pd and ps likewise with 2*(Wf+0.29).

* COUPLING
XCR1 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR2 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR3 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCR4 OUT2 N1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Bleed across C_R holds N1 and the off switch's drain at OUT2's level, reverse-biasing the junction
XRBL OUT2 N1 VDD sky130_fd_pr__res_high_po_0p35 l=100

* SHUNT RESISTOR
* R_R 32 ohm, four 129 ohm segments in parallel, with the 16 ohm switch gives the 49 ohm shunt for a 12 dB step
XRR1 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR2 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR3 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR4 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR5 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR6 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1
XRR7 N1 N2 VDD sky130_fd_pr__res_high_po_5p73 l=1

* SWITCH
* W for 16 ohm on at tt and 1.8 V (3.25 kohm um from an on-resistance sweep), 5 um fingers
XMR N2 GMODE VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40
+ ad=29.0 as=30.45 pd=211.6 ps=222.18

.ends notalo_range
