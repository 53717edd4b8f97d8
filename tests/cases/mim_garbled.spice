* notalo_core, extracted by Magic
.subckt notalo_core RFIN RFOUT VDD VSS MID
X1 MID__t4 VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 RFIN__t5 LGA__t6 sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27,2
.ends notalo_core
