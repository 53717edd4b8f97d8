* Output source follower
.subckt notalo_follower OUT2 FG RFOUT VB VDD VSS

* COUPLING AND GATE BIAS
xcf1 OUT2 FG sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, 16x the follower's bootstrapped gate load
xcf2 OUT2 FG sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrfg VDD FG VSS sky130_fd_pr__res_high_po_0p35 l=50  $ 54 kohm, 360x the high-gain tank

* FOLLOWER AND TAIL
* One drawn finger each with m and mult at the finger count, since the kit's corner shift of VTH scales with
* the instance's w. Junctions are a finger's share of strips 0.33 um long between gates and 0.31 um at the ends.
xmf VDD FG FS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=40 mult=40 ad=0.4125 as=0.430625 pd=2.83 ps=2.9695  $ gm/ID 8 at 4 mA, tables tt L 0.15, ID/W 40 uA/um
xmt FS VB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 m=82 mult=82 ad=0.20625 as=0.210671 pd=1.58 ps=1.61756  $ 82 fingers against MB's eight, 3.9 mA from 400 uA after output conductance

* OUTPUT BLOCK
xco1 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 4 x 1.8 pF, 9 ohm against the 50 ohm port
xco2 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco3 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco4 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends notalo_follower
