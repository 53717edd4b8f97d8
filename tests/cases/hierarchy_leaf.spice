.subckt leaf A Y VDD
XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8 w = 10 l = 0.15
.ends leaf
