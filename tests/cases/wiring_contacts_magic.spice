* Magic's unreduced network of wiring_contacts.spice: a metal strap, two mcon cuts, a licon on each
* terminal and a licon on a dead end
.subckt flat label0x label1x label2x
R0 label1x label1x.n0 1
R1 label1x.n0 label1x.n1 9.3005
R2 label1x.n0 label1x.n1 9.3005
R3 label1x.n1 label1x.t1 185
R4 label1x.n1 label1x.t2 185
R5 label1x.n1 label1x.n2 2
R6 label1x.n2 label1x.n3 185
R7 label0x label0x.t1 0.5
R8 label2x label2x.t1 0.1
C0 label1x.n3 label2x 1f
X0 a_1_1.t1 label0x.t1 label1x.t1 label2x.t1 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
X1 label1x.t2 label0x.t1 a_1_1.t2 label2x.t1 sky130_fd_pr__nfet_01v8 w=1.25 l=0.15
.ends
