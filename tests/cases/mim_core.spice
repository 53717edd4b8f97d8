* notalo_core, extracted by Magic
.subckt notalo_core RFIN RFOUT VDD VSS MID
X0 OUT1__t1 GATE__t2 SRC__t3 VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 MID__t4 VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 RFIN__t5 LGA__t6 SKY130_FD_PR__CAP_MIM_M3_1 W=27.2 L=27.2
X3 OUT2__t7 N1
+ sky130_fd_pr__cap_mim_m3_1 l=25
+ w=12.5
X4 MID__t8 OUT1__t9 VSS sky130_fd_pr__res_high_po_5p73 l=2.2
Cw0 MID__t4 VSS 1.48068e-15
Rw0 MID__t4 MID 0.5
.ends notalo_core
