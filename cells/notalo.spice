* Notalo LNA: the drawn core with its four lumped inductors
.subckt notalo RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS
xcore RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID notalo_core

* INDUCTORS
xlg LGA GATE inductor_q10 l=7.0n
xls SRC VSS inductor_q10 l=0.45n
xl1 OUT1 MID inductor_q10 l=2.5n
xl2 OUT2 MID inductor_q10 l=2.2n
.ends notalo
