* Estimated wire loads of the schematic
.subckt notalo_wires GATE SRC OUT1 G2 OUT2 FG RFOUT VSS
cgate GATE VSS 20f
csrc SRC VSS 20f
cout1 OUT1 VSS 20f
cg2 G2 VSS 20f
cout2 OUT2 VSS 20f
cfg FG VSS 20f
crfout RFOUT VSS 20f
.ends notalo_wires
