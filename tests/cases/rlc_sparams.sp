* RLC two-port: series R-L-C from port 1 to port 2, shunt R at port 2.
* Loss in two places: with the shunt R alone Rollett K would be exactly 1.
* Each port driven in its own AC run (alter swaps the sources), the other
* port left as a 50 ohm load.  Resonance 1/(2 pi sqrt(LC)) = 2.44 GHz.
V1 s1 0 dc 0 ac 1
R1 s1 p1 50
Rser p1 r 5
L1 r mid 10n
C1 mid p2 0.42546183671365975p
Rsh p2 0 200
R2 s2 p2 50
V2 s2 0 dc 0 ac 0
.control
set filetype=ascii
ac lin 301 1e9 4e9
write port1.raw frequency v(p1) v(p2)
alter V1 acmag=0
alter V2 acmag=1
ac lin 301 1e9 4e9
write port2.raw frequency v(p1) v(p2)
.endc
.end
