.subckt notalo_compare DET DREF EN TAKE LATCH OUT IREF VDD VSS VDDD VSSD

* BIAS
* Each sink is a tenth of the bias cell's R_REF and MA branch (W/L 1.2 against 12, 14 kohm against
* 1.4 kohm), so about 9 uA with IREF's pin voltage on its gate. EN from the logic cuts every sink.
xmt T IREF ST VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrt ST ET VSS sky130_fd_pr__res_high_po_0p35 l=13.2
xmet ET EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp PB IREF SP VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrp SP EP VSS sky130_fd_pr__res_high_po_0p35 l=13.2
xmep EP EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 Y3 IREF S3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrn3 S3 E3 VSS sky130_fd_pr__res_high_po_0p35 l=13.2
xme3 E3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS diode for the preamplifier's load, VSG about 1.3 V at 10 uA
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT AMPLIFIER
* DET against DREF, gain about 4 to F at the DREF side. The pair sits at 0.5 uA/um (gm/ID about 21, tables
* tt, lvt, L 0.5), w being the total over the fingers. The 100 kohm loads keep P1 near 1.4 V, above the
* pair's drain limit with DET at 1.2 V. Its offset is the same for the held level and the present one, so
* it drops out of each decision.
xm1a N1 DET T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=8 ad=1.45 as=1.63 pd=12.3 ps=13.9
xm1b P1 DREF T VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=8 ad=1.45 as=1.63 pd=12.3 ps=13.9
xr1a VDD N1 VSS sky130_fd_pr__res_high_po_0p35 l=99
xr1b VDD P1 VSS sky130_fd_pr__res_high_po_0p35 l=99

* FOLLOWER
* Drives C_S from a few kohm instead of the loads' 100 kohm
xf VDD P1 F VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xmf F IREF SF VSS sky130_fd_pr__nfet_01v8 w=1.2 l=1 nf=2 ad=0.174 as=0.348 pd=1.49 ps=2.98  $ two units, 20 uA
xrf SF EF VSS sky130_fd_pr__res_high_po_0p35 l=6.12
xmef EF EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PREAMPLIFIER AND HOLD
* TAKE closes M2 and M3 on themselves while the present level stands on C_S, so C_S keeps the best level
* so far against M2's trip point and both stages are zeroed at that moment. Afterwards X2 moves by the
* difference between the present level and the held one. The follower's and M2's offsets are the same
* for both levels. M2's switch gives almost all its charge to X2, so its dummy is the same size (a half-size
* one left 187 uV at DET). M3's is half size.
xit TAKEB TAKE VDD VSS notalo_compare_inverter
* C_S 0.5 pF, 91 uV of kT/C at X2. M2 at 8 uA/um (gm/ID about 10, tables tt, L 0.5) gives 200 uS, so C_S
* settles with a 2.5 ns time constant inside TAKE's half period.
xcs X2 F sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xm2 Y2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=4 ad=0.3625 as=0.453125 pd=3.08 ps=3.85
xl2 Y2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  $ twice PB's diode, 20 uA
xaz2 X2 TAKE Y2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazd2 X2 TAKEB X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
* PMOS common source, zeroed with the first. R keeps Y3's trip point as the latch's reference.
* M3 is low-threshold because its trip point is also the latch's input level. With pfet_01v8 at 1.62 V
* and -40 C (ss) it sat at 0.37 V, under the latch's input threshold, so the latch never turned and
* kept "above" for every code. Low-threshold, it sits at 0.83 V at ss_cold and 1.17 V at tt in the compare
* bench, where the NMOS switches still pass it.
xc2 X3 Y2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm3 Y3 X3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xaz3 X3 TAKE Y3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xazd3 X3 TAKEB X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr Y3 TAKE R VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcr R VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* LATCH
* StrongARM on VDDD, reset while LATCH is low, with low-threshold inputs for R at 0.8 to 1.2 V. OUTP stays high
* when Y3 is above R, that is when the present level exceeds the held one. The NAND pair keeps the decision
* until the next LATCH.
xtl TL LATCH VSSD VSSD sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1 A1 Y3 TL VSSD sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2 A2 R TL VSSD sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xn1 OUTN OUTP A1 VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 OUTP OUTN A2 VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 OUTN OUTP VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 OUTP OUTN VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 OUTN LATCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2 OUTP LATCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr3 A1 LATCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr4 A2 LATCH VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq OUT OUTN OUTB VDDD VSSD notalo_compare_nand
xqb OUTB OUTP OUT VDDD VSSD notalo_compare_nand

.ends notalo_compare

.subckt notalo_compare_inverter Y A VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends notalo_compare_inverter

.subckt notalo_compare_nand Y A B VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna Y A NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb NS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends notalo_compare_nand
