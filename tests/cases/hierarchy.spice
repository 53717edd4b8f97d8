* two levels above kit devices, one of them in an included file
.include hierarchy_leaf.spice

.subckt top IN OUT VDD VSS
xmid IN OUT VDD VSS
+ middle gain=2
r1 IN VSS 1k $ comment that names xnot a_subckt
.ends top

.subckt middle A Y VDD VSS gain=1
xm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ nf=2
xleaf A Y VDD leaf
.ends middle
