* notalo_core, the RC netlist that signoff reduces from wiring_contacts_magic.spice
.subckt notalo_core GATE SRC VSS
Rw0 SRC SRC__label1xn1 5.65
Rw1 SRC__label1xn1 SRC__label1xt1 185
Rw2 SRC__label1xn1 SRC__label1xt2 185
Rw3 GATE GATE__label0xt1 0.5
Rw4 VSS VSS__label2xt1 0.1
X0 xinput_x1__a_1_1t1 GATE__label0xt1 SRC__label1xt1 VSS__label2xt1 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X1 SRC__label1xt2 GATE__label0xt1 xinput_x1__a_1_1t2 VSS__label2xt1 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
.ends notalo_core
