Silent deck: runs and prints no figure
r1 a 0 1k
v1 a 0 dc 1
.control
op
.endc
.end
