* Notalo LNA for the schematic's own runs: the core behind its wire loads, and the four lumped inductors
.subckt notalo_wired RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS
xcore RFIN_CORE RFOUT_CORE IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA_CORE GATE_CORE SRC_CORE OUT1_CORE G2
+ OUT2_CORE FG MID_CORE notalo_core

* WIRE LOADS
* ngspice flattens this cell before it joins nets by name, so xcore.xinput.X1 and the like are the
* core's own inner nets. A misspelt one would float silently, which the tests guard against.
xwires RFIN RFIN_CORE LGA LGA_CORE GATE GATE_CORE SRC SRC_CORE OUT1 OUT1_CORE OUT2 OUT2_CORE RFOUT RFOUT_CORE
+ MID MID_CORE G2 FG xcore.xinput.X1 xcore.xfollower.FS xcore.xrange.N1 xcore.xrange.N3 xcore.xgain.B0
+ xcore.xgain.B1 xcore.xgain.B2 VSS notalo_wires

* INDUCTORS
xlg LGA GATE inductor_q10 l=8.7n
xls SRC VSS inductor_q10 l=0.67n
xl1 OUT1 MID inductor_q10 l=2.5n
xl2 OUT2 MID inductor_q10 l=2.2n
.ends notalo_wired
