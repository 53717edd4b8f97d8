.subckt notalo_detector RFOUT EN IREF DET DREF VDD VSS

* COUPLING
* C_C 44 fF in series with the rectifier's gate, so RFOUT sees under 50 fF. R_G ties the gate to VDD
* at DC and is 40 times C_C's reactance at 2.448 GHz.
xcc G RFOUT sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xrg VDD G VSS sky130_fd_pr__res_high_po_0p35 l=59

* RECTIFIER AND REPLICA
* Source followers from VDD into the hold capacitors at 9 uA in 5 um (w is the total over the fingers),
* 2 uA/um and gm/ID about 21 at VSB = 0 (tables tt, lvt, L 0.15), where the shift of DET grows with the
* square of the amplitude. Low-threshold devices give 18 % more shift than nfet_01v8 in the same place.
* The replica has no signal and sets DREF, so that supply and bias move both alike.
xmr VDD G DET VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=4 ad=1.45 as=1.8125 pd=11.16 ps=13.95
xmrr VDD VDD DREF VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=4 ad=1.45 as=1.8125 pd=11.16 ps=13.95
* C_H 1 pF each, a few ns at 9 uA, well inside one 31.25 ns period
xch DET VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchr DREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* BLEED
* A tenth of the bias cell's R_REF and MA branch, scaled as one unit: W/L 1.2 against MA's 12 and 14 kohm
* against 1.4 kohm, so each bleed carries about a tenth of IREF's 100 uA with IREF's pin voltage on its
* gate (8.75 uA in the detector bench at tt)
xmb DET IREF SB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmbr DREF IREF SBR VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrb SB EB VSS sky130_fd_pr__res_high_po_0p35 l=13.2
xrbr SBR EBR VSS sky130_fd_pr__res_high_po_0p35 l=13.2

* ENABLE
* EN comes from the logic on VDDD. The switches drop under 5 mV on and cut both bleeds when off.
xms EB EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsr EBR EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends notalo_detector
