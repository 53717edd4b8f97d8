* notalo_core, a resistor ladder in the format of Magic's extraction with wire resistance
.subckt notalo_core GATE SRC OUT1 VSS
Rw1 SRC SRC__a 1
Rw2 SRC__a SRC__t1 2
Rw3 SRC__a SRC__t2 2
Rw4 SRC SRC__b 5
Rw5 GATE GATE__a 3
Rw6 GATE__a GATE__g1 4
Rw7 GATE__a GATE__g2 4
Rw8 GATE GATE__r 10
Rw9 GATE GATE__p 7
Rw10 xinput_x1__d1 xinput_x1__m 1
Rw11 xinput_x1__d2 xinput_x1__m 1
Rw12 xinput_x1__m xinput_x1__s1 3
Rw13 xinput_x1__m xinput_x1__s2 3
Rw14 OUT1 OUT1__d1 4
Rw15 OUT1 OUT1__d2 4
Rw16 OUT1 OUT1__c 6
Rw17 VSS VSS__b 0.5
Cw0 GATE__a VSS__b 1.2e-15
X0 xinput_x1__d1 GATE__g1 SRC__t1 VSS__b sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 SRC__t2 GATE__g2 xinput_x1__d2 VSS__b sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83
+ as=0.4125 ps=2.83 w=2.5 l=0.15
X2 OUT1__d1 casg xinput_x1__s1 VSS__b sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X3 xinput_x1__s2 casg OUT1__d2 VSS__b sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X4 vb GATE__p vb vb sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 GATE__r vb SRC__b sky130_fd_pr__res_high_po_0p35 l=39.3
X6 OUT1__c casg sky130_fd_pr__cap_mim_m3_1 l=12 w=12
.ends notalo_core
