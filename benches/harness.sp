* Shared bench harness: the IP between its ports, supply and control pins
* Parameters from the deck: gmode, gmode_after, t_gmode, trim, ramp, t_ramp, port2_ac

* SUPPLY THROUGH BOND WIRE
vsupply VBOND 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {t_ramp} {vdd})
lbond VBOND VBW 1n
rbond VBW VDD 0.1

* REFERENCE CURRENT FROM VDD
iref VDD IREF dc 100u pwl(0 {100u*(1-ramp)} {t_ramp} 100u)

* CONTROL PINS THROUGH 1 KOHM
vgmode GMODE_DRIVE 0 dc {gmode*vdd} pwl(0 {gmode*vdd} {t_gmode} {gmode*vdd} {t_gmode+100p} {gmode_after*vdd})
rgmode GMODE_DRIVE GMODE 1k
vtrim0 TRIM0_DRIVE 0 dc {vdd*(trim-2*floor(trim/2))}
vtrim1 TRIM1_DRIVE 0 dc {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 TRIM2_DRIVE 0 dc {vdd*floor(trim/4)}
rtrim0 TRIM0_DRIVE TRIM0 1k
rtrim1 TRIM1_DRIVE TRIM1 1k
rtrim2 TRIM2_DRIVE TRIM2 1k

* PORTS
* Port 1's source is the deck's own (vport1 from PORT1 to ground); the port 2 load is noiseless, so
* .noise counts only the source and the amplifier
rport1 PORT1 RFIN 50
rport2 RFOUT PORT2 50 noisy=0
vport2 PORT2 0 dc 0 ac {port2_ac}

* DEVICE UNDER TEST
xdut RFIN RFOUT IREF GMODE TRIM0 TRIM1 TRIM2 VDD 0 notalo
