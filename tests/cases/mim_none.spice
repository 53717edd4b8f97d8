* notalo_core, extracted by Magic
.subckt notalo_core RFIN RFOUT VDD VSS MID
X0 OUT1__t1 GATE__t2 SRC__t3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X1 MID__t4 VSS sky130_fd_pr__cap_mim_m3_2 l=30 w=30
Cw0 MID__t4 VSS 1.48068e-15
.ends notalo_core
