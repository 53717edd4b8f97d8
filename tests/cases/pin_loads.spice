* Stand-in for the IP: every pin loaded to ground, so the harness's levels and port drives show directly
.subckt notalo RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS
rin RFIN VSS 50
rout RFOUT VSS 50
riref IREF VSS 1k
rgmode GMODE VSS 1k
rtrim0 TRIM0 VSS 1k
rtrim1 TRIM1 VSS 1k
rtrim2 TRIM2 VSS 1k
rvdd VDD VSS 1k
.ends
