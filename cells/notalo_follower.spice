* Output source follower
.subckt notalo_follower OUT2 FG RFOUT VB VDD VSS

* COUPLING AND GATE BIAS
xcf1 OUT2 FG sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, 16x the follower's bootstrapped gate load
xcf2 OUT2 FG sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrfg VDD FG VSS sky130_fd_pr__res_high_po_0p35 l=50  $ 54 kohm, 360x the high-gain tank

* FOLLOWER AND TAIL
* Drain side of MF is every odd diffusion, ad/pd and as/ps from 40 fingers of 2.5 um with 0.29 um diffusions
xmf VDD FG FS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18  $ gm/ID 8 at 4 mA, tables tt L 0.15, ID/W 40 uA/um
xmt FS VB VSS VSS sky130_fd_pr__nfet_01v8 w=102.5 l=0.15 nf=82 ad=14.8625 as=15.225 pd=126.28 ps=129.36  $ 82 fingers against MB's eight, 3.9 mA from 400 uA after output conductance

* OUTPUT BLOCK
xco1 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 4 x 1.8 pF, 9 ohm against the 50 ohm port
xco2 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco3 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco4 FS RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends notalo_follower
