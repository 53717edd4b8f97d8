* notalo_core, a made-up RC extraction with every net that the wire loads place
.subckt notalo_core RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD VSS LGA GATE SRC OUT1 G2 OUT2 FG MID
X0 xinput_x1__d GATE__g SRC__s VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 OUT1__d casg xinput_x1__d VSS sky130_fd_pr__nfet_01v8_lvt ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X2 OUT2__d G2 VDD__s VDD__s sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 VDD FG xfollower_fs__m VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X4 xfollower_fs vb VSS__f VSS sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X5 RFIN__t LGA__t sky130_fd_pr__cap_mim_m3_1 l=27.2 w=27.2
X6 xfollower_fs__c RFOUT__t sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 OUT2__c xrange_n1__c sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X8 OUT1__c xrange_n3__c sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X9 OUT2__b xgain_b0 sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X10 OUT2__b xgain_b1 sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X11 OUT2__b xgain_b2 sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
X12 MID__t VSS__m sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X13 OUT1__c MID__i VSS sky130_fd_pr__res_high_po_5p73 l=2.2
X14 OUT2__d MID__g VSS sky130_fd_pr__res_high_po_0p69 l=19
X15 VDD__c MID__v sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X16 xgain_b0 TRIM0 VSS__g VSS sky130_fd_pr__nfet_01v8 ad=0.99 pd=6.33 as=0.99 ps=6.33 w=6 l=0.15
X17 xrange_n1__r xrange_n2__r VDD sky130_fd_pr__res_high_po_5p73 l=1
X18 xrange_n2__m GMODE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X19 xrange_n3__r xrange_n4__r VDD sky130_fd_pr__res_high_po_5p73 l=1
X20 xrange_n4__m GMODE VDD VDD sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X21 vb vb VSS__b VSS sky130_fd_pr__nfet_01v8 ad=0.20625 pd=1.58 as=0.20625 ps=1.58 w=1.25 l=0.15
X22 xbias_ra xbias_ra VSS__b VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=1
Rw0 RFIN RFIN__t 2
Rw1 LGA LGA__t 1
Rw2 GATE GATE__m 2
Rw3 GATE__m GATE__g 2
Rw4 SRC SRC__s 3
Rw5 OUT1 OUT1__d 5
Rw6 OUT1 OUT1__c 1
Rw7 OUT2 OUT2__d 6
Rw8 OUT2 OUT2__c 1
Rw9 OUT2__c OUT2__b 1
Rw10 RFOUT RFOUT__t 2
Rw11 MID MID__t 0.5
Rw12 MID MID__i 1
Rw13 MID MID__g 2
Rw14 MID MID__v 4
Rw15 VDD VDD__a 1
Rw16 VDD__a VDD__s 2
Rw17 VDD__a VDD__c 3
Rw18 VSS VSS__g 0.2
Rw19 VSS VSS__m 0.4
Rw20 VSS VSS__f 0.5
Rw21 VSS__m VSS__b 1
Rw22 xfollower_fs__m xfollower_fs 1
Rw23 xfollower_fs xfollower_fs__c 2
Rw24 xrange_n1__c xrange_n1__r 0.5
Rw25 xrange_n2__r xrange_n2__m 4
Rw26 xrange_n3__c xrange_n3__r 1
Rw27 xrange_n4__r xrange_n4__m 2
Cw0 GATE__m VSS 10e-15
Cw1 GATE__g VDD 2e-15
Cw2 GATE__m SRC__s 4e-15
Cw3 OUT1__c vb 3e-15
Cw4 OUT1__c MID 1e-15
Cw5 xinput_x1__d VSS 6e-15
Cw6 OUT2__b xgain_b2 20e-15
Cw7 G2 FG 0.5e-15
Cw8 RFIN__t LGA__t 30e-15
Cw9 MID__t VSS 50e-15
Cw10 xrange_n1 VSS 8e-15
Cw11 xrange_n2 VDD 7e-15
Cw12 xrange_n4 GMODE 3e-15
Cw13 xrange_n1 xrange_n2 2e-15
Cw14 VDD__a VSS 11e-15
.ends notalo_core
