* 50 ohm source into 100 ohm: the source makes two thirds of the output noise, the load one third.
V1 src 0 dc 0 ac 1
Rport1 src out 50
R2 out 0 100
.control
set filetype=ascii
noise v(out) V1 lin 1 2.44e9 2.44e9 1
setplot noise1
write contributions.raw all
.endc
.end
