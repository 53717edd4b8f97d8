* Wire loads of the schematic, from the extracted core
.subckt notalo_wires RFIN RFIN_CORE LGA LGA_CORE GATE GATE_CORE SRC SRC_CORE OUT1 OUT1_CORE OUT2 OUT2_CORE RFOUT RFOUT_CORE MID MID_CORE
+ G2 FG X1 FS N1 N3 B0 B1 B2 VSS

* SERIES RESISTANCE
* None yet: each port is joined to the core's by a zero-volt source
vrfin RFIN RFIN_CORE 0
vlga LGA LGA_CORE 0
vgate GATE GATE_CORE 0
vsrc SRC SRC_CORE 0
vout1 OUT1 OUT1_CORE 0
vout2 OUT2 OUT2_CORE 0
vrfout RFOUT RFOUT_CORE 0
vmid MID MID_CORE 0

* Capacitance that Magic's extraction of the drawn core puts on the RF nets, wiring and MIM bottom
* plates, summed to the nearest AC ground. A bottom plate behind a coupling capacitor (C_R1 at N3,
* C_R at N1) is counted on the node it couples to. Caps in parallel with a MIM capacitor are left out.
* OUT1 and OUT2 carry 60 and 120 fF more than that sum, so that the schematic's trim sweep at tt lies
* within about 20 MHz of the extracted core's, whose device metal the sum does not hold.
cgate GATE VSS 25f
cgs GATE SRC 30f
cgd GATE OUT1 6f
csrc SRC VSS 40f
cout1 OUT1 VSS 260f
cg2 G2 VSS 127f
cmiller G2 OUT2 30f
cout2 OUT2 VSS 427f
cfg FG VSS 56f
crfout RFOUT VSS 75f
.ends notalo_wires
