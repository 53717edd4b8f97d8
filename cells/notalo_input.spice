.subckt notalo_input RFIN LGA GATE SRC OUT1 MID CASG VSS

* INPUT BLOCK
* C_IN 4 x 1.50 pF = 6.0 pF, -j11 ohm at 2.44 GHz that Lg absorbs
xcin1 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin2 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin4 RFIN LGA sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* INPUT DEVICE
* ID/W 40 uA/um for gm/ID 8.4 and fT 69 GHz (tables tt, L 0.15), 145 um because M1 sits at a lower
* VDS than MB and loses 14 % to output conductance. Fingers of 1.25 um, contacted at both ends, keep
* the extracted gate resistance under 3 ohm; MB uses the same finger.
* Written as one drawn finger with m and mult at the finger count: the kit's corner shift of VTH scales
* with the instance's w, and as w=145 nf=116 M1 drew 10 % less current at ff_cold than its 116 fingers.
* Junctions are a finger's share of 58 drain and 59 source strips, 0.33 um long between gates and 0.31 um
* at the array's two ends.
xm1 X1 GATE SRC VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=116 mult=116
+ ad=0.20625 as=0.209375 pd=1.58 ps=1.60655

* C_EX 0.27 pF. The drawn GATE net adds about 55 fF to VSS and SRC, so C_EX is that much below the
* 0.35 pF of the schematic-only design. Lg 7.0 nH and Ls 0.45 nH, tuned on the RC extraction at ss_hot, put
* the input near 30 ohm there: Lg's loss is a tenth of the input noise, so a smaller Lg gains NF for S11.
* M1 and R1 noise both scale with (C_gs + C_EX)^2, while a smaller sum raises the input Q and costs IIP3.
xcex GATE SRC sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* CASCODE
* Same 40 uA/um as M1, lvt for VGS 0.84 V (tables ss -40, L 0.15), so CASG fits under MID + 0.5 (VDD - MID)
xm2 OUT1 CASG X1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 m=116 mult=116
+ ad=0.20625 as=0.209375 pd=1.58 ps=1.60655

* LOAD
* R1 3 x 225 ohm = 75 ohm. The gain ahead of M3 sets NF at ss_hot, and the range block's OUT1 shunt takes it
* back in low gain, where M3's IIP3 share depends on it: 85 ohm gave 0.12 dB less NF and 0.6 dB less IIP3.
xr1a OUT1 MID VSS sky130_fd_pr__res_high_po_5p73 l=2.7
xr1b OUT1 MID VSS sky130_fd_pr__res_high_po_5p73 l=2.7
xr1c OUT1 MID VSS sky130_fd_pr__res_high_po_5p73 l=2.7
* C_T1 0.29 pF with the gain stage input (0.70 pF) and the drawn OUT1 net (about 0.3 pF with the range
* block's bottom plate) resonates with L1 = 2.5 nH at 2.44 GHz
xct1 OUT1 MID sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends notalo_input
